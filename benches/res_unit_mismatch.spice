* kearc_res_unit mismatch, 1000 units at the tt_mm library, 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt_mm
.include ../cells/kearc_res_unit.spice
.option seed=20251221
.temp 27

* Drive each unit with 1 uA, so that its voltage in mV reads its value in kOhm
.subckt ten VSS
i0 VSS n0 1u
x0 n0 VSS VSS kearc_res_unit
i1 VSS n1 1u
x1 n1 VSS VSS kearc_res_unit
i2 VSS n2 1u
x2 n2 VSS VSS kearc_res_unit
i3 VSS n3 1u
x3 n3 VSS VSS kearc_res_unit
i4 VSS n4 1u
x4 n4 VSS VSS kearc_res_unit
i5 VSS n5 1u
x5 n5 VSS VSS kearc_res_unit
i6 VSS n6 1u
x6 n6 VSS VSS kearc_res_unit
i7 VSS n7 1u
x7 n7 VSS VSS kearc_res_unit
i8 VSS n8 1u
x8 n8 VSS VSS kearc_res_unit
i9 VSS n9 1u
x9 n9 VSS VSS kearc_res_unit
.ends ten

.subckt hundred VSS
x0 VSS ten
x1 VSS ten
x2 VSS ten
x3 VSS ten
x4 VSS ten
x5 VSS ten
x6 VSS ten
x7 VSS ten
x8 VSS ten
x9 VSS ten
.ends hundred

x0 0 hundred
x1 0 hundred
x2 0 hundred
x3 0 hundred
x4 0 hundred
x5 0 hundred
x6 0 hundred
x7 0 hundred
x8 0 hundred
x9 0 hundred

.control
set num_threads=1
op

* Gather the 1000 values
let values = vector(1000)
let index = 0
foreach a 0 1 2 3 4 5 6 7 8 9
  foreach b 0 1 2 3 4 5 6 7 8 9
    foreach c 0 1 2 3 4 5 6 7 8 9
      set node = "x{$a}.x{$b}.n{$c}"
      let values[index] = v($node) / 1u
      let index = index + 1
    end
  end
end

* Mean and sample standard deviation
let count = length(values)
let r_mean = mean(values)
let r_sigma = sqrt(mean((values - r_mean) ^ 2) * count / (count - 1))
let sigma_pct = 100 * r_sigma / r_mean
echo "units = $&count"
echo "r_mean_ohm = $&r_mean"
echo "r_sigma_ohm = $&r_sigma"
echo "sigma_pct = $&sigma_pct"
.endc
.end
