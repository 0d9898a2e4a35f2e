# lpf5 with order 0

name         order_zero
order        0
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

# Design point
vicm         0.65
legs         inputs
cap_k        1,1,1,1,1
