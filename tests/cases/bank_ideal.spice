* Ideal stand-in of kearc_bank_k1

.subckt kearc_bank_k1 VG OUT B0 B1 B2 B3 B4 B5 B6 BN0 BN1 BN2 BN3 BN4 BN5 BN6 VDD VSS

* Fixed part, 74 units
Cfixed VG OUT 3063.970f

* Switched bits of 2^j units. Each switch is a behavioural conductance of
* 10 mS when its control is high. The sw element is not used, because
* ngspice 45 gives it its off conductance in AC even when it conducts at DC.
C0 T0 OUT 41.405f
Bon0 T0 VG I = V(T0,VG)*(V(B0,VSS) > 0.9 ? 1e-2 : 1e-12)
Boff0 T0 OUT I = V(T0,OUT)*(V(BN0,VSS) > 0.9 ? 1e-2 : 1e-12)
C1 T1 OUT 82.810f
Bon1 T1 VG I = V(T1,VG)*(V(B1,VSS) > 0.9 ? 1e-2 : 1e-12)
Boff1 T1 OUT I = V(T1,OUT)*(V(BN1,VSS) > 0.9 ? 1e-2 : 1e-12)
C2 T2 OUT 165.620f
Bon2 T2 VG I = V(T2,VG)*(V(B2,VSS) > 0.9 ? 1e-2 : 1e-12)
Boff2 T2 OUT I = V(T2,OUT)*(V(BN2,VSS) > 0.9 ? 1e-2 : 1e-12)
C3 T3 OUT 331.240f
Bon3 T3 VG I = V(T3,VG)*(V(B3,VSS) > 0.9 ? 1e-2 : 1e-12)
Boff3 T3 OUT I = V(T3,OUT)*(V(BN3,VSS) > 0.9 ? 1e-2 : 1e-12)
C4 T4 OUT 662.480f
Bon4 T4 VG I = V(T4,VG)*(V(B4,VSS) > 0.9 ? 1e-2 : 1e-12)
Boff4 T4 OUT I = V(T4,OUT)*(V(BN4,VSS) > 0.9 ? 1e-2 : 1e-12)
C5 T5 OUT 1324.960f
Bon5 T5 VG I = V(T5,VG)*(V(B5,VSS) > 0.9 ? 1e-2 : 1e-12)
Boff5 T5 OUT I = V(T5,OUT)*(V(BN5,VSS) > 0.9 ? 1e-2 : 1e-12)
C6 T6 OUT 2649.920f
Bon6 T6 VG I = V(T6,VG)*(V(B6,VSS) > 0.9 ? 1e-2 : 1e-12)
Boff6 T6 OUT I = V(T6,OUT)*(V(BN6,VSS) > 0.9 ? 1e-2 : 1e-12)

.ends kearc_bank_k1
