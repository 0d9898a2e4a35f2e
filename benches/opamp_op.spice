* Operating point of one op-amp instance

.include kit.spice
.include opamp.spice
.include res_unit.spice

* Supplies, inputs at the input common mode, and the bias currents
Vdd vdd 0 dc @VDD@
Vocm vocm 0 dc @VOCM@
Vinp inp 0 dc @VICM@
Vinn inn 0 dc @VICM@
Ibtail ibtail 0 dc @IBTAIL@
Ibfold vdd ibfold dc @IBFOLD@
Ibcm vdd ibcm dc @IBCM@
Ibcas vdd ibcas dc @IBCAS@

* Legs at the folding nodes and the resistors' DC current at the outputs
Ilegp foldp 0 dc @LEG@
Ilegn foldn 0 dc @LEG@
Ioutp outp 0 dc @OUT@
Ioutn outn 0 dc @OUT@

Xop inp inn outp outn foldp foldn vocm ibtail ibfold ibcm ibcas vdd 0 kearc_opamp

* Start the outputs and folding nodes near their levels
.nodeset v(outp)=@VOCM@ v(outn)=@VOCM@ v(foldp)=@FOLD@ v(foldn)=@FOLD@ v(xop.cms)=@VOCM@

.control
set num_threads=1
set rndseed=1
op
@PRINTS@
echo "opamp_op_done"
quit 0
.endc

.end
