* kearc_res_unit value at the tt library, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../cells/kearc_res_unit.spice

* Unit, and a bare device at the generator's minimum length, both ends at 0.9 V
xunit a b 0 kearc_res_unit
vunit a b dc 1m
vbias b 0 dc 0.9
xshort c b 0 sky130_fd_pr__res_xhigh_po_1p41 l=0.5
vshort c b dc 1m
.temp 27

.control
set num_threads=1
op
let r_unit = 1m / -i(vunit)
let head_unit = 100 * 2 * @r.xunit.xr.x0.rend1[resistance] / r_unit
let r_short = 1m / -i(vshort)
let head_short = 100 * 2 * @r.xshort.x0.rend1[resistance] / r_short
echo "r_unit_ohm = $&r_unit"
echo "head_unit_pct = $&head_unit"
echo "r_short_ohm = $&r_short"
echo "head_short_pct = $&head_short"
.endc
.end
