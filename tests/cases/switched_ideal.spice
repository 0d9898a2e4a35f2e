* Ideal stand-in of kearc_cap_switched, with its switch on as a resistor

.subckt kearc_cap_switched VG OUT B BN VDD VSS
C1 X OUT 41.405f
Ron X VG 1k
.ends kearc_cap_switched
