* gm/ID saturation sweep of one device

.include kit.spice

* Device with its body on the source, sources set as magnitudes
Xdut d g s s @MODEL@ w=@WIDTH@ l=@LENGTH@
Vrail s 0 dc @RAIL@
Vgs @GATE_PAIR@ dc @START@
Vds @DRAIN_PAIR@ dc @VDS@

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames

* Sweep the gate at a fixed drain
save @m.xdut.@INNER@[id] @m.xdut.@INNER@[gm] @m.xdut.@INNER@[gds] @m.xdut.@INNER@[gmbs] @m.xdut.@INNER@[vdsat]
save @m.xdut.@INNER@[vgs] @m.xdut.@INNER@[vds] @m.xdut.@INNER@[vbs]
dc vgs @START@ @STOP@ @STEP@
wrdata saturation.dat @m.xdut.@INNER@[id] @m.xdut.@INNER@[gm] @m.xdut.@INNER@[gds] @m.xdut.@INNER@[gmbs] @m.xdut.@INNER@[vdsat] @m.xdut.@INNER@[vgs] @m.xdut.@INNER@[vds] @m.xdut.@INNER@[vbs]

echo "gmid_saturation_done"
quit 0
.endc

.end
