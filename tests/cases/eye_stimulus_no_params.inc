* prbs7 include with its parameter lines lost
ipd pd 0 dc 0 pwl(0.0000e+00 0.0000e+00 4.0000e-06 0.0000e+00 4.0010e-06 4.0000e-05 4.0200e-06 4.0000e-05 4.0210e-06 0.0000e+00)
