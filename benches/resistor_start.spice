* One start of resistor strings: parse and operating point

.include kit.spice
.include resistor.spice

* Hold both ends of every string and the body
Va a 0 dc 1.0
Vb b 0 dc 0.8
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
