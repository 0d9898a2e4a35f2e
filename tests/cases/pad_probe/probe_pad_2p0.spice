* probe_pad_2p0: unit MiM capacitor with its pad cut to 2.0 um, capm 4.4 um square
.subckt probe_pad_2p0 TOP BOT
XC1 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
.ends probe_pad_2p0
