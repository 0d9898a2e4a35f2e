* Output swing and headroom of one op-amp in its integrator

.include kit.spice
.include opamp.spice
.include res_unit.spice

* Supplies, references and bias currents
Vdd vdd 0 dc @VDD@
Vdrive drive 0 dc @VOCM@
Vend end 0 dc @VICM@
Ibtail ibtail 0 dc @IBTAIL@
Ibfold vdd ibfold dc @IBFOLD@
Ibcm vdd ibcm dc @IBCM@
Ibcas vdd ibcas dc @IBCAS@

* Legs at the folding nodes, each its DC current and its gm from the gate
* The bench is at DC, where the integrating capacitor is open, so the outputs
* also supply the current of the local feedback resistor, which no leg
* serves. In the filter that current returns through the capacitor at signal
* frequencies, so the bench overstates the op-amp's load by it.
@LEGS@

@NETWORK@

* Join the op-amp outputs to the network
Vbreakp netp outp dc 0
Vbreakn netn outn dc 0

* Ramp the differential input in series with the input pins
* The ramp is slow against every time constant of the bench, so that each
* step is an operating point, and a transient reaches each step from the
* last far more surely than a DC sweep does through the kit's resistors.
Vprobep servedp sump dc 0
Vproben servedn sumn dc 0
Vbalance balance 0 dc 0
Vsweep sweep balance dc -@SWEEP_BACK@ pwl(0 -@SWEEP_BACK@ @RAMP@ @SWEEP@)
Esweepp inp servedp sweep 0 0.5
Esweepn inn servedn sweep 0 -0.5

* Reference of the output common mode, trimmed below to hold vocm
Vreference reference 0 dc @VOCM@

* Holders of the outputs at vocm plus and minus the peak, of 1 S each
Vholdp holdp 0 dc @HIGH@
Vholdn holdn 0 dc @LOW@
Gholdp 0 outp holdp outp 1
Gholdn 0 outn holdn outn 1

Xop inp inn outp outn foldp foldn reference ibtail ibfold ibcm ibcas vdd 0 kearc_opamp

.nodeset v(outp)=@VOCM@ v(outn)=@VOCM@ v(foldp)=@FOLD@ v(foldn)=@FOLD@ v(xop.cms)=@VOCM@
.nodeset v(sump)=@VICM@ v(sumn)=@VICM@ v(inp)=@VICM@ v(inn)=@VICM@

.control
set num_threads=1
set rndseed=1

* Hold the outputs and balance the input pins against the network
op
let balanced = -(v(inp) - v(inn))
alter vbalance dc = $&balanced
op
let headroom_output = v(outp) - v(outn)
print headroom_output
let headroom_common = (v(outp) + v(outn))/2
print headroom_common
let headroom_input = v(inp) - v(inn)
print headroom_input
@HEADROOM@

* Release the outputs and trim the reference until they sit at vocm
alter @gholdp[gain] = 0
alter @gholdn[gain] = 0
alter vbalance dc = 0
op
let trimmed = v(reference) + @VOCM@ - (v(outp) + v(outn))/2
alter vreference dc = $&trimmed
op
let trimmed = v(reference) + @VOCM@ - (v(outp) + v(outn))/2
alter vreference dc = $&trimmed
op
let trimmed = v(reference) + @VOCM@ - (v(outp) + v(outn))/2
alter vreference dc = $&trimmed

* Trim again with gmin stepped in 100 steps if the outputs latched beyond
* the rails, a state that only the ideal legs and their DC sinks can hold.
* A direct solution lands there at some corners and gmin stepping at others.
op
let latched = (v(outp) gt @VDD@) or (v(outp) lt 0) or (v(outn) gt @VDD@) or (v(outn) lt 0)
if latched
  echo "swing: the outputs latched beyond the rails, trimming again with gmin stepping"
  option gminsteps=100
  alter vreference dc = @VOCM@
  op
  let trimmed = v(reference) + @VOCM@ - (v(outp) + v(outn))/2
  alter vreference dc = $&trimmed
  op
  let trimmed = v(reference) + @VOCM@ - (v(outp) + v(outn))/2
  alter vreference dc = $&trimmed
  op
  let trimmed = v(reference) + @VOCM@ - (v(outp) + v(outn))/2
  alter vreference dc = $&trimmed
end

* Ramp the input and take the gain as the slope of output over input
save v(outp) v(outn) v(inp) v(inn)
tran @RAMP_STEP@ @RAMP@ 0 @RAMP_STEP@
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let gain_db = db(abs(deriv(output)/deriv(input)))

* Read the gain at zero output and the output where it has fallen by the drop
unlet swing_zero_db
meas tran swing_zero_db find gain_db when output=0 cross=1
if abs(swing_zero_db) >= 0
  print swing_zero_db
else
  echo "swing_zero_db is missing"
  quit 1
end
unlet swing_zero_time
meas tran swing_zero_time when output=0 cross=1
if abs(swing_zero_time) >= 0
  let drop = gain_db - swing_zero_db + @DROP@
else
  echo "swing_zero_time is missing"
  quit 1
end
unlet swing_v
meas tran swing_v find output when drop=0 cross=1 td=$&swing_zero_time
if abs(swing_v) >= 0
  print swing_v
else
  echo "swing_v is missing"
  quit 1
end
let swing_max_v = vecmax(output)
print swing_max_v

echo "opamp_swing_done"
quit 0
.endc

.end
