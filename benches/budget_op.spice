* CI budget proxy: one start, parse and operating point

.include proxy.spice

.control
set num_threads=1
set rndseed=1
op
rusage time
let probe = v(@PROBE@)
echo "budget_probe = $&probe"
echo "budget_op_done"
quit 0
.endc

.end
