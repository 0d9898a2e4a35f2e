* CI budget proxy: AC sweep of a fixed number of points

.include proxy.spice

.control
set num_threads=1
set rndseed=1
op
let probe = v(@PROBE@)
echo "budget_probe = $&probe"
ac dec @PER_DECADE@ @START@ @STOP@
rusage actime
let rows = length(frequency)
echo "budget_rows = $&rows"
echo "budget_ac_done"
quit 0
.endc

.end
