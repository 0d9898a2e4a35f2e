* Common-mode loop gain of one op-amp in its integrator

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

* Join the op-amp to the network
Vbreakp netp outp dc 0
Vbreakn netn outn dc 0
Vprobep inp sump dc 0
Vproben inn sumn dc 0

* Break the loop at @CUT@, between its driver and the gates it drives
Vcmbreak cutgate cut dc 0 ac 1
Icminject 0 cutgate dc 0 ac 0

Xop inp inn outp outn foldp foldn vocm ibtail ibfold ibcm ibcas vdd 0 cut cutgate kearc_opamp_cut

.nodeset v(outp)=@VOCM@ v(outn)=@VOCM@ v(foldp)=@FOLD@ v(foldn)=@FOLD@ v(xop.cms)=@VOCM@
.nodeset v(sump)=@VICM@ v(sumn)=@VICM@ v(inp)=@VICM@ v(inn)=@VICM@

.control
set num_threads=1
set rndseed=1
op
let cm_error_v = (v(outp) + v(outn))/2 - @VOCM@
print cm_error_v

* Inject the voltage
ac dec @PER_DECADE@ @START@ @STOP@
set voltage_plot = "$curplot"
let tv = -v(cut)/v(cutgate)

* Inject the current
alter @vcmbreak[acmag] = 0
alter @icminject[acmag] = 1
ac dec @PER_DECADE@ @START@ @STOP@
let forward = -i(vcmbreak)
let ti = -forward/(forward + 1)

* Combine both into the loop gain
let loop = ({$voltage_plot}.tv*ti - 1)/({$voltage_plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = cph(loop)*180/pi
let cm_t0_db = loop_db[0]
print cm_t0_db
let cm_t0_phase = loop_phase[0]
print cm_t0_phase
let cm_peak_db = vecmax(loop_db)
print cm_peak_db

* Read the last fall through unity, if the loop reaches it
if cm_peak_db > 0
  unlet cm_ugf_hz
  meas ac cm_ugf_hz when loop_db=0 fall=last
  if abs(cm_ugf_hz) >= 0
    print cm_ugf_hz
  else
    echo "cm_ugf_hz is missing"
    quit 1
  end
  unlet cm_crossing_phase
  meas ac cm_crossing_phase find loop_phase when loop_db=0 fall=last
  if abs(cm_crossing_phase) >= 0
    let cm_pm_deg = 180 + cm_crossing_phase
    print cm_pm_deg
  else
    echo "cm_crossing_phase is missing"
    quit 1
  end
end

echo "opamp_cmloop_done"
quit 0
.endc

.end
