* Noise of one transistor-level op-amp in the whole filter
* Every resistor is noiseless and the other op-amps are ideal, so that only
* @NAME@ is heard at the output.

.include kit.spice
.include opamp.spice
.include res_unit.spice

.param rscale=@RSCALE@ cscale=@CSCALE@

* Ideal fully differential op-amp, output common mode at vocm
.subckt opamp xp xn op on
Ep op cm xp xn 5e5
En on cm xn xp 5e5
Vcm cm 0 dc @VOCM@
.ends opamp

* Input at the common mode, driven on one side
Vcommon inb 0 dc @VOCM@
Vin INP inb dc 0 ac 1
Vinn INN inb dc 0
Vss VSS 0 dc 0

* Supplies, references and bias currents of @NAME@
Vdd vdd 0 dc @VDD@
Vocm vocm 0 dc @VOCM@
Ibtail ibtail 0 dc @IBTAIL@
Ibfold vdd ibfold dc @IBFOLD@
Ibcm vdd ibcm dc @IBCM@
Ibcas vdd ibcas dc @IBCAS@

* Legs of @NAME@ as DC sinks at its folding nodes
Ilegp foldp 0 dc @LEG@
Ilegn foldn 0 dc @LEG@

@NETWORK@

@NODESETS@

.control
set num_threads=1
set rndseed=1
op
unlet whole_gm_s
let whole_gm_s = @GM@
print whole_gm_s
noise v(OUTP,OUTN) vin dec @PER_DECADE@ @FSTART@ @FSTOP@
unlet whole_noise_v
let whole_noise_v = onoise_total
if abs(whole_noise_v) >= 0
  print whole_noise_v
else
  echo "whole_noise_v is missing"
  quit 1
end

* Write the noise gain of a source in series with the op-amp's input
alter @vin[acmag] = 0
alter @GAIN_SOURCE@ = 1
ac dec @PER_DECADE@ @FSTART@ @FSTOP@
wrdata whole_gain mag(v(OUTP)-v(OUTN))^2
echo "study_opamp_noise_done"
quit 0
.endc
.end
