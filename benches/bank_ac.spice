* Bank capacitance, output load and phase against code

.include kit.spice
.include bank.spice

* Hold the virtual ground and drive the output
Vvg vg 0 dc 0.65
Vout out 0 dc 0.9 ac 1
Vdd vdd 0 dc 1.8
Vss vss 0 dc 0

* Code bits, set per code below
Vb0 b0 0 dc 0
Vb1 b1 0 dc 0
Vb2 b2 0 dc 0
Vb3 b3 0 dc 0
Vb4 b4 0 dc 0
Vb5 b5 0 dc 0
Vb6 b6 0 dc 0
Vbn0 bn0 0 dc 1.8
Vbn1 bn1 0 dc 1.8
Vbn2 bn2 0 dc 1.8
Vbn3 bn3 0 dc 1.8
Vbn4 bn4 0 dc 1.8
Vbn5 bn5 0 dc 1.8
Vbn6 bn6 0 dc 1.8

Xbank vg out b0 b1 b2 b3 b4 b5 b6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vdd vss @CELL@

.control
set num_threads=1
set rndseed=1

foreach code @CODES@
  * Apply the code bits
  let value = $code
  let weight = 1
  foreach bit 0 1 2 3 4 5 6
    let level = 1.8*(floor(value/weight) - 2*floor(value/(2*weight)))
    let inverse = 1.8 - level
    alter vb$bit dc = $&level
    alter vbn$bit dc = $&inverse
    let weight = 2*weight
  end

  * Drop the previous code's plot, so that a failed run leaves no figure
  destroy all

  * The current into the VG source is the part that crosses the bank. What
  * the output source delivers beyond it is the load the bank adds on OUT.
  ac lin 1 @FREQUENCY@ @FREQUENCY@
  let omega = 2*pi*real(frequency)
  let cap = imag(i(vvg)/v(out))/omega*1e15
  let load = imag((-i(vout) - i(vvg))/v(out))/omega*1e15
  echo "cap_ff_code_$code = $&cap"
  echo "load_ff_code_$code = $&load"

  * Read the phase at the bandedge in a sweep of its own, since a linear
  * sweep of two points gives one point in ngspice 45
  ac lin 1 @BANDEDGE@ @BANDEDGE@
  let across = i(vvg)/v(out)
  let phase = real(across)/imag(across)
  echo "phase_code_$code = $&phase"
end

echo "bank_ac_done"
quit 0
.endc

.end
