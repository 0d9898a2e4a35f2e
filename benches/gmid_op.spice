* Operating point of one device against its own small steps

.include kit.spice

* Device with its body on the source
Xdut d g s s @MODEL@ w=@WIDTH@ l=@LENGTH@
Vrail s 0 dc @RAIL@
Vgs @GATE_PAIR@ dc @VGS@
Vds @DRAIN_PAIR@ dc @VDS@

.control
set num_threads=1
set rndseed=1
set numdgt=9
let half = @STEP@/2
let gate_low = @VGS@ - half
let gate_high = @VGS@ + half
let drain_low = @VDS@ - half
let drain_high = @VDS@ + half

* Read the model's own values at the bias
save all @m.xdut.@INNER@[id] @m.xdut.@INNER@[gm] @m.xdut.@INNER@[gds] @m.xdut.@INNER@[vdsat]
op
let id_terminal = abs(i(vds))
let id_model = abs(@m.xdut.@INNER@[id])
let gm_model = @m.xdut.@INNER@[gm]
let gds_model = @m.xdut.@INNER@[gds]
let vdsat_model = abs(@m.xdut.@INNER@[vdsat])
print id_terminal id_model gm_model gds_model vdsat_model

* Step the gate by half a step each way
dc vgs $&gate_low $&gate_high @STEP@
let points_gate = length(v(d))
let gm_step = (abs(i(vds)[1]) - abs(i(vds)[0]))/@STEP@
print points_gate gm_step

* Step the drain by half a step each way
dc vds $&drain_low $&drain_high @STEP@
let points_drain = length(v(d))
let gds_step = (abs(i(vds)[1]) - abs(i(vds)[0]))/@STEP@
print points_drain gds_step

echo "gmid_op_done"
quit 0
.endc

.end
