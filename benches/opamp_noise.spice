* Input-referred noise of one op-amp in its integrator
* The op-amp's netlist carries a noise current across each of its unit
* chains, since the kit's resistor has no thermal noise in ngspice.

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

* The network's resistors are noiseless, so that only the op-amp is heard
@NETWORK@

* Join the op-amp to the network
Vbreakp netp outp dc 0
Vbreakn netn outn dc 0

* Refer the noise to a source in series with INP, which sees the whole
* differential input
Vprobep inp sump dc 0 ac 1
Vproben inn sumn dc 0

Xop inp inn outp outn foldp foldn vocm ibtail ibfold ibcm ibcas vdd 0 kearc_opamp

.nodeset v(outp)=@VOCM@ v(outn)=@VOCM@ v(foldp)=@FOLD@ v(foldn)=@FOLD@ v(xop.cms)=@VOCM@
.nodeset v(sump)=@VICM@ v(sumn)=@VICM@ v(inp)=@VICM@ v(inn)=@VICM@

.control
set num_threads=1
set rndseed=1
op
@GM@
noise v(outp,outn) vprobep dec @NOISE_PER_DECADE@ @NOISE_START@ @NOISE_STOP@

* Integrate the input-referred density over the band
* ngspice's inoise_total reads some 3 % above the integral of its own
* inoise_spectrum where the gain varies across the band, as it does in the
* integrator, so the deck integrates the spectrum itself.
setplot previous
unlet noise_total_v
let noise_power = integ(inoise_spectrum * inoise_spectrum)
let noise_total_v = sqrt(noise_power[@TOP_INDEX@])
if abs(noise_total_v) >= 0
  print noise_total_v
else
  echo "noise_total_v is missing"
  quit 1
end

* Read the density from the spectrum plot, at a point of the sweep
let noise_density_hz = frequency[@DENSITY_INDEX@]
print noise_density_hz
let noise_density_v = inoise_spectrum[@DENSITY_INDEX@]
print noise_density_v
let noise_top_hz = frequency[@TOP_INDEX@]
print noise_top_hz
let noise_top_v = inoise_spectrum[@TOP_INDEX@]
print noise_top_v

* Write the whole input-referred spectrum
wrdata @SPECTRUM@ inoise_spectrum

echo "opamp_noise_done"
quit 0
.endc

.end
