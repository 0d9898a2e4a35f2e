# order1, first-order Chebyshev lowpass for the kT/C check of the noise

name         order1
order        1
ripple_db    1.0
bandedge_hz  200.0e3
vdd          1.8
vocm         0.9
injection    1

# Temperature range of the bank
temp_min     -40
temp_max     85

# Capacitor bank
bank_bits    7
opamp_shift  0.05
range_margin 0.02

# Design point
vicm         0.55
legs         inputs
cap_k        1
leg_device   nfet_03v3_nvt
leg_length   0.9
leg_vds      0.30
input_length 0.15
input_gm     1.0e-3
