* Differential loop gain of one op-amp in its integrator

.include kit.spice
.include opamp.spice
.include res_unit.spice

* Supplies, references and bias currents
Vdd vdd 0 dc @VDD@
Vocm vocm 0 dc @VOCM@
Vdrive drive 0 dc @VOCM@
Vend end 0 dc @VICM@
Ibtail ibtail 0 dc @IBTAIL@
Ibfold vdd ibfold dc @IBFOLD@
Ibcm vdd ibcm dc @IBCM@
Ibcas vdd ibcas dc @IBCAS@

* Legs at the folding nodes
Ilegp foldp 0 dc @LEG@
Ilegn foldn 0 dc @LEG@

@NETWORK@

* Break the loop between the outputs and the network, balanced
Vbreakp netp outp dc 0 ac 1
Vbreakn netn outn dc 0 ac 1 180
Iinjectp 0 netp dc 0 ac 0
Iinjectn 0 netn dc 0 ac 0 180

* Probe the inputs for the open-loop gain
Vprobep inp sump dc 0 ac 0
Vproben inn sumn dc 0 ac 0 180

Xop inp inn outp outn foldp foldn vocm ibtail ibfold ibcm ibcas vdd 0 kearc_opamp

.nodeset v(outp)=@VOCM@ v(outn)=@VOCM@ v(foldp)=@FOLD@ v(foldn)=@FOLD@ v(xop.cms)=@VOCM@
.nodeset v(sump)=@VICM@ v(sumn)=@VICM@ v(inp)=@VICM@ v(inn)=@VICM@

.control
set num_threads=1
set rndseed=1
op

* Inject the voltage
ac dec @PER_DECADE@ @START@ @STOP@
set voltage_plot = "$curplot"
let tv = -(v(outp) - v(outn))/(v(netp) - v(netn))

* Inject the current
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @iinjectp[acmag] = 1
alter @iinjectn[acmag] = 1
ac dec @PER_DECADE@ @START@ @STOP@
let forward = (i(vbreakn) - i(vbreakp))/2
let ti = -forward/(forward + 1)

* Combine both into the loop gain
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let loop_t0_db = loop_db[0]
print loop_t0_db
let loop_peak_db = vecmax(loop_db)
print loop_peak_db
let loop_t0_phase = loop_phase[0]
print loop_t0_phase

* Read the last fall through unity, if the loop reaches it
if loop_peak_db > 0
  unlet loop_ugf_hz
  meas ac loop_ugf_hz when loop_db=0 fall=last
  if abs(loop_ugf_hz) >= 0
    print loop_ugf_hz
  else
    echo "loop_ugf_hz is missing"
    quit 1
  end
  unlet loop_crossing_phase
  meas ac loop_crossing_phase find loop_phase when loop_db=0 fall=last
  if abs(loop_crossing_phase) >= 0
    let loop_pm_deg = 180 + loop_crossing_phase
    print loop_pm_deg
  else
    echo "loop_crossing_phase is missing"
    quit 1
  end
end

* Drive the inputs for the open-loop gain
alter @iinjectp[acmag] = 0
alter @iinjectn[acmag] = 0
alter @vprobep[acmag] = 1
alter @vproben[acmag] = 1
ac dec @PER_DECADE@ @START@ @STOP@
let open = (v(outp) - v(outn))/(v(inp) - v(inn))
let open_db = db(open)
let loop_a0_db = open_db[0]
print loop_a0_db
let open_phase = cph(open)*180/pi
let loop_a0_phase = open_phase[0]
print loop_a0_phase

echo "opamp_loop_done"
quit 0
.endc

.end
