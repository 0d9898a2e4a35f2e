# lpf5, fifth-order Chebyshev lowpass

name         lpf5
order        5
ripple_db    1.0
bandedge_hz  5.0e6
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
cap_k        1,1,1,1,1
leg_device   nfet_03v3_nvt
leg_length   0.9
# The legs run at 0.25 V, since at 0.30 V they leave triode at the bottom
# of the swing at ss, -40 C.
leg_vds      0.25
input_length 0.15
# Input gm of each op-amp at tt, near the square root of its noise weight,
# with the pair at gm/ID 15 over a tail at 16 and quiet loads at 5
input_gm     1.1e-3,2.6e-3,1.5e-3,3.0e-3,1.6e-3
input_gm_id  15.0
tail_gm_id   16.0
load_gm_id   5.0
