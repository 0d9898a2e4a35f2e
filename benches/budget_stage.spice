* budget_stage: analog stage of the CI budget proxy

* The follower's feedback holds OUT at IN, so that the stage sits at its
* operating point and carries the input's small signal, as an op-amp of the
* filter does.
.subckt budget_stage IN OUT VDD VSS

* Bias chain, about 5 uA
XB1 BIAS BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XB2 BIAS BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5

* Follower, about 11 uA in its tail
XT TAIL BIAS VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XI1 MIRROR IN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XI2 OUT OUT TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5
XL1 MIRROR MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5
XL2 OUT MIRROR VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.5

* Leg of a current source, a gate on OUT and a triode device
XS LEG BIAS VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5
XG LEG OUT MID VSS sky130_fd_pr__nfet_01v8 w=1 l=2
XR MID VDD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1
.ends budget_stage
