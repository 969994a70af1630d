* prbs7 include with its source line lost
.param t_start=4e-06 t_bit=1e-08 t_phase=6.5e-09 t_end=5.36e-06 n_skip=8 n_bits=127
.param prbs_seed=90
