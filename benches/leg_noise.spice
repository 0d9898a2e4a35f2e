* Drain-current noise of one leg device

.include kit.spice

* Device with its source and body on VSS, its drain held through a 0 V sense
Xdut d g 0 0 @MODEL@ w=@WIDTH@ l=@LENGTH@
Vgate g 0 dc @GATE@ ac 1
Vdrain top 0 dc @VDS@
Vsense top d dc 0

* Turn the drain current into a voltage of 1 V per A
Hcurrent sense 0 Vsense 1

.control
set num_threads=1
set rndseed=1
set numdgt=9
set wr_singlescale
set wr_vecnames

* Read the model's operating point and the terminal current
op
let leg_id = @m.xdut.@INNER@[id]
let leg_gm = @m.xdut.@INNER@[gm]
let leg_gds = @m.xdut.@INNER@[gds]
let leg_gmbs = @m.xdut.@INNER@[gmbs]
let leg_vgs = @m.xdut.@INNER@[vgs]
let leg_vds = @m.xdut.@INNER@[vds]
let leg_vbs = @m.xdut.@INNER@[vbs]
let leg_vdsat = @m.xdut.@INNER@[vdsat]
let leg_sense = i(vsense)
print leg_id leg_gm leg_gds leg_gmbs leg_vgs leg_vds leg_vbs leg_vdsat leg_sense

* Write the drain-current spectrum
noise v(sense) vgate dec @PER_DECADE@ @START@ @STOP@
setplot noise1
wrdata leg_noise.dat onoise_spectrum

echo "leg_noise_done"
quit 0
.endc

.end
