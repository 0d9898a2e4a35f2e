<!-- Written by tclsh benches/ci_budget.tcl page=doc/ci_budget.md, which rewrites it on every run. -->
# CI budget

CI must end within 60 minutes on this machine. This page tells you how long the sign-off benches of the whole filter will take there, from the measured cost of one ngspice start, one transient point and one AC point on a proxy deck of the filter's size. The whole filter is not built yet, so the proxy stands in until the filter's own runs replace it. The times are readings on this machine, taken while other jobs may have shared it, and nothing gates on them.

## Proxy deck

The proxy holds as many kit devices of each kind as the planned filter, 1110 transistors and 490 resistor units, beside the 1470 MiM devices of its 10 schematic banks. It includes the kit's combined models at tt and runs with one thread and a fixed seed. Every stage follows a 0.9 V input that carries two 1 mV tones at 4.5 MHz and 4.6 MHz, so that all of it sits at its operating point and carries a small signal. The measurement writes the proxy afresh into a folder under build/run/ from the bank schematic, the cells and benches/budget_stage.spice.

| Part | Count | Made of | Transistors | Resistor units | MiM devices |
|---|---|---|---|---|---|
| banks | 10 | kearc_bank_k1 schematic at code 85, between a 0.65 V virtual ground and a stage output | 210 | 0 | 1470 |
| stages | 90 | budget_stage, a five-transistor follower with its bias chain and a leg of a current source, a gate on the output and a triode device | 900 | 0 | 0 |
| resistor strings | 49 | 10 kearc_res_unit each, from a stage output to the 0.9 V common mode | 0 | 490 | 0 |
| proxy | | | 1110 | 490 | 1470 |

## Measured costs

Every figure below comes from one run of

    tclsh benches/ci_budget.tcl page=doc/ci_budget.md

on this machine, which has 8 cores. Each ngspice run ends cleanly or stops the measurement, with exit status 0, no error line, its end marker and the first stage's output at its operating point. The transient and the AC sweep each run a fixed number of points, and ngspice's own rusage figures give their time per point. The run's wall time above a start gives a second reading of each.

| Figure | Value | How it was read |
|---|---|---|
| one start | 7.38 s | wall time of ngspice from launch to the end of the operating point, median of 3 runs (8.34, 7.38, 7.33 s) |
| one operating point | 0.83 s | ngspice's analysis time of the operating point within the start |
| one transient point | 46.5 ms | 46.83 s over 1008 time points at a 1.22 ns maximum step by rusage, 46.6 ms from the wall time |
| one AC point | 3.46 ms | 27.67 s over 8001 points, 2000 a decade from 10 kHz to 100 MHz, by rusage, 3.62 ms from the wall time less an operating point |

## Budget

A run's time is one start, an operating point for each analysis and its analysis points at the measured cost per point. The plan leaves the following open, and the table assumes:

- Each row makes one ngspice run per corner and sample, and each run makes one start, whose operating point also serves the supply, gmtrack and offset readings.
- The code search runs inside the bench's own run and alters the code bits between its 7 AC sweeps of 319 points each, 0.4 to 2.5 times the bandedge at 400 points a decade.
- Every AC sweep, noise sweep and transient begins with an operating point of its own, since ngspice solves it afresh for every analysis, and each costs the measured 0.83 s.
- The noise sweep has 100 points a decade, 401 points from 1 kHz to 10 MHz, and a noise point costs as an AC point.
- The transient keeps to its maximum step throughout, 11148 points for 13.6 us at 1.22 ns, and the FFT adds nothing beside it.
- The imdcmp figure is a gain over lpf5, so each corner also runs a transient of lpf5 with its own code search, as a second run beside the one of lpf5_noinj.
- gmtrack reads the monitor and every distinct leg from one operating point and needs no code search. Each mismatch sample of gmtrack and offset costs a start of its own, since the kit draws its mismatch parameters when ngspice reads the netlist.
- The runs with temperature-scaled strings are runs of their own at the 8 corners not at 27 C.
- lpf3 runs at the cost per point of lpf5's proxy, which errs on the slow side, since lpf3 is the smaller filter.
- The crossing runs are made once outside CI, and the ring-removed fault runs only the guard-ring check, so neither is counted.

| Bench | Case | Corners | Samples | Runs | Analysis points per run | Run (s) | CPU (min) |
|---|---|---|---|---|---|---|---|
| ac | lpf5 | 9 | 1 | 9 | 3632 AC, 9 operating points | 27 | 4.1 |
| ac | lpf5, temperature-scaled strings | 8 | 1 | 8 | 3632 AC, 9 operating points | 27 | 3.7 |
| noise | lpf5 | 9 | 1 | 9 | 2233 AC, 401 noise, 8 operating points | 23 | 3.5 |
| imd | lpf5 | 9 | 1 | 9 | 2233 AC, 11148 transient, 8 operating points | 540 | 81.0 |
| imd | lpf5, temperature-scaled strings | 8 | 1 | 8 | 2233 AC, 11148 transient, 8 operating points | 540 | 72.0 |
| imdcmp | lpf5_noinj | 9 | 1 | 9 | 2233 AC, 11148 transient, 8 operating points | 540 | 81.0 |
| imdcmp | lpf5, the reference transient | 9 | 1 | 9 | 2233 AC, 11148 transient, 8 operating points | 540 | 81.0 |
| supply | lpf5 | 9 | 1 | 9 | 2233 AC, 7 operating points | 21 | 3.1 |
| supply | lpf5, temperature-scaled strings | 8 | 1 | 8 | 2233 AC, 7 operating points | 21 | 2.8 |
| gmtrack | lpf5 | 9 | 1 | 9 | the start's operating point only | 7 | 1.1 |
| gmtrack | lpf5, temperature-scaled strings | 8 | 1 | 8 | the start's operating point only | 7 | 1.0 |
| gmtrack | lpf5, mismatch samples | 1 | 40 | 40 | the start's operating point only | 7 | 4.9 |
| offset | lpf5, mismatch samples | 1 | 40 | 40 | the start's operating point only | 7 | 4.9 |
| fault mim-unit-dropped | ac bench | 9 | 1 | 9 | 3632 AC, 9 operating points | 27 | 4.1 |
| fault q-resistor-halved | ac bench | 9 | 1 | 9 | 3632 AC, 9 operating points | 27 | 4.1 |
| fault msb-unconnected | ac bench | 4 | 1 | 4 | 3632 AC, 9 operating points | 27 | 1.8 |
| fault ring-removed | guard-ring check | 0 | 1 | 0 | no simulation |  | 0.0 |
| lpf3 | ac bench | 3 | 1 | 3 | 3473 AC, 9 operating points | 27 | 1.3 |

## Totals

The benches take 355.3 minutes of CPU time in all, 314.8 of them in the runs with a transient. The longest single run, imd, lpf5, takes 9.0 minutes.

The rest of CI comes from one run of .ci/run on a clean clone of main at commit 9506924, with the gm/ID tables and the op-amp's page timed again at two workers and the op-amp's unit tests at 4d8621e, which took 8.4 minutes beside this measurement. This measurement took 1.9 minutes here and is listed apart. Both run one step at a time before the benches.

| Part | 8 cores (min) | 2 cores (min) |
|---|---|---|
| package installs, unit tests and independent checks | 1.8 | 1.8 |
| cell builds, make cells | 0.0 | 0.0 |
| extraction and bank measurement, make extract and bank_measure.tcl | 0.2 | 0.2 |
| gm/ID tables, bin/kearc gmid workers=2 | 0.4 | 0.4 |
| op-amp unit tests, tests/opamp.test, opbench.test, bq2bench.test, leg.test, noise.test and tones.test | 1.9 | 1.9 |
| noise against supply study with the measured noise and the supply floor, benches/study.tcl | 0.9 | 0.9 |
| op-amp page, 50 operating points, 180 bench and 72 section decks and the measured noise, benches/opamp.tcl workers=2 | 3.0 | 3.0 |
| DRC, LVS and extraction, signoff run signoff/lpf5.toml | 0.2 | 0.2 |
| this measurement | 1.9 | 1.9 |
| benches, shared over the cores | 44.4 | 177.7 |
| CI in all | 54.7 | 188.0 |

On 8 cores CI would take 54.7 minutes, within the 60-minute limit. On 2 cores CI would take 188.0 minutes, over the 60-minute limit. The benches shared over the cores never take less than the longest single run. To end within the limit on 2 cores, the benches may take at most 99.3 minutes of CPU time.

