* kearc_cap_fixed: fixed MiM capacitor of four unit values, 8.95 um square
.subckt kearc_cap_fixed TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
.ends kearc_cap_fixed
