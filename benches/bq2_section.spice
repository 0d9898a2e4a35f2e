* Last biquad alone, f0 and Q of its differential response

.include kit.spice
.include section.spice

* Supply, output common mode and the differential input at the common mode
Vdd vdd 0 dc @VDD@
Vocm vocm 0 dc @VOCM@
Vinp inp vocm dc 0 ac 0.5
Vinn inn vocm dc 0 ac 0.5 180

.control
set num_threads=1
set rndseed=1

* Solve the operating point, again where it latched
@LATCH@

* Print the op-amps' operating points
op
@OP_PRINTS@

* Sweep the differential response
ac dec @PER_DECADE@ @FSTART@ @FSTOP@
let response = (v(outp) - v(outn)) / (v(inp) - v(inn))
let magnitude = mag(response)
let phase = cph(response)

* Take the DC phase as the multiple of pi nearest the first point, since a
* real network's phase at DC is 0 or pi. The start's offset from it is
* printed so that a sweep that starts too near f0 is refused.
let phase_dc = pi*floor(phase[0]/pi + 0.5)
let turned = phase - phase_dc
let gain_dc = magnitude[0]
let phase_start_deg = (phase[0] - phase_dc)*180/pi

* Find the first -90 degree crossing
unlet f0_hz
meas ac f0_hz when turned=-1.5707963267948966 cross=1
if length(f0_hz) > 0
  let found = 1
else
  echo "bq2_section: no -90 degree crossing between @FSTART@ and @FSTOP@ Hz"
  quit 1
end

* Read the gain at the crossing
unlet gain_f0
meas ac gain_f0 find magnitude when turned=-1.5707963267948966 cross=1
if length(gain_f0) > 0
  let found = 1
else
  echo "bq2_section: no gain at the -90 degree crossing"
  quit 1
end

print f0_hz
print gain_f0
print gain_dc
print phase_start_deg
echo "bq2_section_done"
quit 0
.endc

.end
