* One start of repeated switched units: parse and operating point

.include kit.spice
.include switched.spice

* Hold every port with the unit switched on
Vvg vg 0 dc 0.65
Vout out 0 dc 0.9
Vb b 0 dc 1.8
Vbn bn 0 dc 0
Vdd vdd 0 dc 1.8
Vss vss 0 dc 0

.include copies.spice

.control
set num_threads=1
op
let probe = v(@PROBE@)
echo "start_probe = $&probe"
echo "start_done"
quit 0
.endc

.end
