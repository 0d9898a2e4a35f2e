* kearc_cap_switched: switched MiM unit with its virtual-ground and output switches
.subckt kearc_cap_switched VG OUT B BN VDD VSS
XC1 X OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XM1 X B VG VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
XM2 X BN OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XM3 X B OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends kearc_cap_switched
