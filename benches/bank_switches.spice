* Switch resistances of one bank unit

.include kit.spice

* VG switch finger, on, with its plate half a millivolt above VG
Xvg xa on vga vss sky130_fd_pr__nfet_01v8 w=@VG_WIDTH@ l=@LENGTH@
Vxa xa 0 dc @VG_LEVEL@
Vvga vga 0 dc @VG_LEVEL@

* Off pair of one bit, conducting, around the output level
Xpn xo on out vss sky130_fd_pr__nfet_01v8 w=@PAIR_WIDTH@ l=@LENGTH@
Xpp xo vss out vdd sky130_fd_pr__pfet_01v8 w=@PAIR_WIDTH@ l=@LENGTH@
Vxo xo 0 dc 0.9
Vout out 0 dc 0.9

Von on 0 dc 1.8
Vdd vdd 0 dc 1.8
Vss vss 0 dc 0

.control
set num_threads=1
set rndseed=1

* Step each switch by 1 mV across its level
let high = @VG_LEVEL@ + 0.5e-3
let low = @VG_LEVEL@ - 0.5e-3
alter vxa dc = $&high
alter vvga dc = $&low
destroy all
op
let r_vg = @VG_SHARE@*1e-3/i(vvga)
echo "r_vg_ohm = $&r_vg"

foreach millivolts @OUT_LEVELS@
  let high = $millivolts*1e-3 + 0.5e-3
  let low = $millivolts*1e-3 - 0.5e-3
  alter vxo dc = $&high
  alter vout dc = $&low
  destroy all
  op
  let r_pair = 1e-3/i(vout)
  echo "r_pair_ohm_mv_$millivolts = $&r_pair"
end

echo "bank_switches_done"
quit 0
.endc

.end
