# bench conditions with the transimpedance reference at 10 MHz and a noise
# band of 10 kHz to 100 MHz, used by the measurement tests

[supply]
vdd_min   = 1.62
vdd_nom   = 1.80
vdd_max   = 1.98

[input]
cpd       = 1.5e-12
cdummy    = 1.5e-12
ipd_max   = [20e-6, 19e-6, 18e-6, 17e-6, 16e-6, 15e-6, 14e-6, 13e-6,
             12e-6, 11e-6, 10e-6,  9e-6,  8e-6,  7e-6,  6e-6,  5e-6]

[output]
cload     = 50e-15

[bias]
ibias     = 20e-6

[noise]
f_low     = 1e4
f_high    = 100e6
f_zt      = 10e6
