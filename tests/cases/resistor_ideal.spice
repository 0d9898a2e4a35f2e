* Ideal stand-in of kearc_res_unit

.subckt kearc_res_unit A B VSS
R1 A B 7.66k
.ends kearc_res_unit
