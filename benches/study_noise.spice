* Noise of the component values with ideal op-amps

.param rscale=@RSCALE@ cscale=@CSCALE@
.temp @TEMP@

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

@NETWORK@

.control
noise v(OUTP,OUTN) vin dec @PER_DECADE@ @FSTART@ @FSTOP@
print onoise_total
alter @vin[acmag] = 0
@OPAMP_RUNS@
echo study_noise_done
.endc
.end
