* Kit stand-in of kearc_bank_k1

.subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS

* Fixed part, 18 large units of four and two small units
XF0 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF1 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF2 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF3 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF4 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF5 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF6 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF7 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF8 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF9 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF10 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF11 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF12 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF13 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF14 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF15 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF16 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XF17 VG OUT sky130_fd_pr__cap_mim_m3_1 w=8.95 l=8.95
XS0 VG OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XS1 VG OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Bit 0, switches of 0.42 um per unit
XNON0 T0 B0 VG VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPON0 T0 BN0 VG VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XNOFF0 T0 BN0 OUT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPOFF0 T0 B0 OUT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XU0_0 T0 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Bit 1, switches of 0.42 um per unit
XNON1 T1 B1 VG VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPON1 T1 BN1 VG VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XNOFF1 T1 BN1 OUT VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
XPOFF1 T1 B1 OUT VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
XU1_0 T1 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU1_1 T1 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Bit 2, switches of 0.42 um per unit
XNON2 T2 B2 VG VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XPON2 T2 BN2 VG VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XNOFF2 T2 BN2 OUT VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15
XPOFF2 T2 B2 OUT VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
XU2_0 T2 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU2_1 T2 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU2_2 T2 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU2_3 T2 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Bit 3, switches of 0.42 um per unit
XNON3 T3 B3 VG VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
XPON3 T3 BN3 VG VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XNOFF3 T3 BN3 OUT VSS sky130_fd_pr__nfet_01v8 w=3.36 l=0.15
XPOFF3 T3 B3 OUT VDD sky130_fd_pr__pfet_01v8 w=3.36 l=0.15
XU3_0 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU3_1 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU3_2 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU3_3 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU3_4 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU3_5 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU3_6 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU3_7 T3 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Bit 4, switches of 0.42 um per unit
XNON4 T4 B4 VG VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
XPON4 T4 BN4 VG VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15
XNOFF4 T4 BN4 OUT VSS sky130_fd_pr__nfet_01v8 w=6.72 l=0.15
XPOFF4 T4 B4 OUT VDD sky130_fd_pr__pfet_01v8 w=6.72 l=0.15
XU4_0 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_1 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_2 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_3 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_4 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_5 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_6 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_7 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_8 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_9 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_10 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_11 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_12 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_13 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_14 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU4_15 T4 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Bit 5, switches of 0.42 um per unit
XNON5 T5 B5 VG VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
XPON5 T5 BN5 VG VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15
XNOFF5 T5 BN5 OUT VSS sky130_fd_pr__nfet_01v8 w=13.44 l=0.15
XPOFF5 T5 B5 OUT VDD sky130_fd_pr__pfet_01v8 w=13.44 l=0.15
XU5_0 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_1 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_2 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_3 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_4 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_5 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_6 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_7 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_8 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_9 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_10 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_11 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_12 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_13 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_14 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_15 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_16 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_17 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_18 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_19 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_20 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_21 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_22 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_23 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_24 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_25 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_26 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_27 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_28 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_29 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_30 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU5_31 T5 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

* Bit 6, switches of 0.42 um per unit
XNON6 T6 B6 VG VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15
XPON6 T6 BN6 VG VDD sky130_fd_pr__pfet_01v8 w=26.88 l=0.15
XNOFF6 T6 BN6 OUT VSS sky130_fd_pr__nfet_01v8 w=26.88 l=0.15
XPOFF6 T6 B6 OUT VDD sky130_fd_pr__pfet_01v8 w=26.88 l=0.15
XU6_0 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_1 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_2 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_3 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_4 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_5 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_6 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_7 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_8 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_9 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_10 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_11 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_12 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_13 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_14 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_15 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_16 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_17 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_18 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_19 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_20 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_21 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_22 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_23 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_24 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_25 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_26 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_27 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_28 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_29 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_30 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_31 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_32 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_33 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_34 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_35 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_36 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_37 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_38 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_39 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_40 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_41 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_42 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_43 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_44 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_45 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_46 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_47 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_48 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_49 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_50 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_51 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_52 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_53 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_54 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_55 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_56 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_57 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_58 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_59 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_60 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_61 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_62 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
XU6_63 T6 OUT sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4

.ends kearc_bank_k1
