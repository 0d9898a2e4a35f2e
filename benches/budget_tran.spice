* CI budget proxy: transient of a fixed number of points

.include proxy.spice

.control
set num_threads=1
set rndseed=1
tran @STEP@ @STOP@ 0 @STEP@
rusage trantime tranpoints
let probe = v(@PROBE@)[0]
let rows = length(time)
echo "budget_probe = $&probe"
echo "budget_rows = $&rows"
echo "budget_tran_done"
quit 0
.endc

.end
