* gm/ID triode sweeps of one device

.include kit.spice

* Device with its body on the source
Xdut d g s s @MODEL@ w=@WIDTH@ l=@LENGTH@
Vrail s 0 dc @RAIL@
Vgs @GATE_PAIR@ dc @START@
Vds @DRAIN_PAIR@ dc 0.1

.control
set num_threads=1
set rndseed=1
set wr_singlescale
set wr_vecnames

* Sweep the gate at each drain level
save @m.xdut.@INNER@[id] @m.xdut.@INNER@[gm] @m.xdut.@INNER@[gds] @m.xdut.@INNER@[gmbs] @m.xdut.@INNER@[vdsat]
save @m.xdut.@INNER@[vgs] @m.xdut.@INNER@[vds] @m.xdut.@INNER@[vbs]
foreach millivolts @VDS_MILLIVOLTS@
  let level = $millivolts*1e-3
  alter vds dc = $&level
  dc vgs @START@ @STOP@ @STEP@
  wrdata triode_{$millivolts}.dat @m.xdut.@INNER@[id] @m.xdut.@INNER@[gm] @m.xdut.@INNER@[gds] @m.xdut.@INNER@[gmbs] @m.xdut.@INNER@[vdsat] @m.xdut.@INNER@[vgs] @m.xdut.@INNER@[vds] @m.xdut.@INNER@[vbs]
  destroy all
end

echo "gmid_triode_done"
quit 0
.endc

.end
