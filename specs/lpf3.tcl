# lpf3, third-order Chebyshev lowpass

name         lpf3
order        3
ripple_db    0.5
bandedge_hz  2.0e6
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

# Design point from the noise against supply study
# Legs sit at both ends of every resistor between op-amps, since with legs
# on the input resistors only the last biquad loses three quarters of its Q
# in the op-amp sizing's section bench and cannot be centred.
vicm         0.55
legs         both
cap_k        1,1,1
leg_device   nfet_03v3_nvt
leg_length   0.9
leg_vds      0.30
input_length 0.15
input_gm     1.0e-3
opamp_owner  lpf5
