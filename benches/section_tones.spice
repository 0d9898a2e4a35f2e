* One section alone, two tones scaled to a level at its output

.include kit.spice
.include section.spice

* Supply and output common mode
Vdd vdd 0 dc @VDD@
Vocm vocm 0 dc @VOCM@

* Tones of unit amplitude, each laid on both inputs around the common mode
* Only the first tone carries an AC source, which is enough to read the
* section's gain at both frequencies.
Vtone1 tone1 0 dc 0 ac 1 sin(0 1 @F1@)
Vtone2 tone2 0 dc 0 sin(0 1 @F2@)
Einp1 inp inp_mid tone1 0 0.5
Einp2 inp_mid vocm tone2 0 0.5
Einn1 inn inn_mid tone1 0 -0.5
Einn2 inn_mid vocm tone2 0 -0.5

.control
set num_threads=1
set rndseed=1

* Solve the operating point, again where it latched
@LATCH@

* Read the section's gain at each tone
* A sweep of two points gives one, so the sweep has eleven.
ac lin 11 @F1@ @F2@
let gain = mag((v(outp) - v(outn)) / (v(inp) - v(inn)))
let last = length(gain) - 1
let gain_1 = gain[0]
let gain_2 = gain[last]
let tone_1 = real(frequency[0])
let tone_2 = real(frequency[last])
print tone_1
print tone_2
print gain_1
print gain_2

* Scale each tone so that the output carries its level
let amplitude_1 = @LEVEL1@/gain_1
let amplitude_2 = @LEVEL2@/gain_2
print amplitude_1
print amplitude_2
let half_1 = amplitude_1/2
let half_2 = amplitude_2/2
alter @einp1[gain] = $&half_1
alter @einp2[gain] = $&half_2
let half_1 = -half_1
let half_2 = -half_2
alter @einn1[gain] = $&half_1
alter @einn2[gain] = $&half_2

* Print the cascodes' operating point
op
@OP_PRINTS@

* Run the tones, keeping the window only
save @SAVES@
tran @TSTEP@ @TSTOP@ @TSTART@ @TMAX@
let tran_first = time[0]
let tran_last = time[length(time) - 1]
print tran_first
print tran_last
@TRAN_PRINTS@

* Write the differential output on the uniform grid of the window
let vout = v(outp) - v(outn)
linearize vout
wrdata tones.data vout
echo "section_tones_done"
quit 0
.endc

.end
