* One start of the bank: parse and operating point

.include kit.spice
.include bank.spice

* Hold every port at code 85, every other bit on
Vvg vg 0 dc 0.65
Vout out 0 dc 0.9
Vdd vdd 0 dc 1.8
Vss vss 0 dc 0
Vb0 b0 0 dc 1.8
Vb1 b1 0 dc 0
Vb2 b2 0 dc 1.8
Vb3 b3 0 dc 0
Vb4 b4 0 dc 1.8
Vb5 b5 0 dc 0
Vb6 b6 0 dc 1.8
Vbn0 bn0 0 dc 0
Vbn1 bn1 0 dc 1.8
Vbn2 bn2 0 dc 0
Vbn3 bn3 0 dc 1.8
Vbn4 bn4 0 dc 0
Vbn5 bn5 0 dc 1.8
Vbn6 bn6 0 dc 0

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
