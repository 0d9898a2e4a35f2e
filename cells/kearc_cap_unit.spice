* kearc_cap_unit: unit MiM capacitor of the bank, 4.4 um square
.subckt kearc_cap_unit TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
.ends kearc_cap_unit
