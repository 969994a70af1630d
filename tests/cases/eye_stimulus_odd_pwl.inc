* prbs7 include with one PWL value lost
.param t_start=4e-06 t_bit=1e-08 t_phase=6.5e-09 t_end=5.36e-06 n_skip=8 n_bits=127
ipd pd 0 dc 0 pwl(0.0000e+00 0.0000e+00 4.0000e-06 0.0000e+00 4.0010e-06 4.0000e-05 4.0200e-06 4.0210e-06 0.0000e+00)
