* kearc_res_unit, unit resistor of the resistor strings

.subckt kearc_res_unit A B VSS
xr A B VSS sky130_fd_pr__res_xhigh_po_1p41 l=5.4
.ends kearc_res_unit
