# kearc

kearc turns one Chebyshev lowpass specification into a sized, laid-out and
extracted fully differential active-RC filter on SKY130 (sky130A). The filter
is a cascade of a first-order section and biquads, each integrator built on a
folded-cascode op-amp with current injection, and each integrating capacitor
tuned by a 7-bit capacitor bank whose code is chosen per corner. The default
design is lpf5, a fifth-order 1 dB Chebyshev lowpass with a 5 MHz bandedge,
described in specs/lpf5.tcl.

The project is young. What exists today is the first set of central cells
(the unit resistor, the MiM units, the 7-bit bank and the resistor string)
with their generators and measurements, the synthesis of poles, sections and
component values, the gm/ID tables, and the study that fixes lpf5's design
point. signoff/pending lists everything of the specification that is not
built or not met yet.

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up
and checking.

| Command | What it does |
|---|---|
| `make` | builds lpf5 as far as it exists and signs it off with `signoff run signoff/lpf5.toml` |
| `make test` | runs the unit tests, the independent numpy and scipy checks, builds the cells, measures the extracted bank and the CI budget, and signs off |

.ci/run installs the system and Python packages first and then runs
`make test`.

## Tools

kearc needs the tools below on PATH and the sky130A kit under `$PDK_ROOT`.
Every tool and package that the plan names is served on this machine, so
none is replaced.

| Tool | Version used | Use |
|---|---|---|
| tclsh | 8.6 | kearc itself and its tests |
| Magic | 8.3 | leaf cells, generated layouts, extraction |
| ngspice | 45 | every measurement |
| netgen | 1.5 | LVS, inside signoff |
| KLayout | 0.30 | DRC with the sky130A deck, inside signoff |
| Python | 3.11 with numpy and scipy | independent checks in tests only |
| gnuplot | 6.0, from Debian's gnuplot-nox | the study's plot |
| signoff | the machine's command | the project's sign-off |

`signoff` is the project's sign-off tool. It runs DRC in KLayout and Magic,
LVS, extraction and the specification benches on what was built. Only a run
whose last line reads SIGNOFF PASS is signed off. A last line of SIGNOFF OPEN
means that everything that failed is on the pending list, which is the state
of the project until every row is met.

## Using kearc

You run kearc as `bin/kearc COMMAND [SPEC] [key=value ...]`. It prints a
progress line for each step. A bad parameter stops it with a message that
names the parameter and its allowed values, and nothing under build/ is
written.

| Command | Result |
|---|---|
| `bin/kearc range specs/lpf5.tcl` | n_fix, span and step of the bank from the kit's parameters |
| `bin/kearc bank specs/lpf5.tcl k=1` | build/mag/kearc_bank_k1.mag and build/spice/kearc_bank_k1.spice |
| `bin/kearc string n=5 p=2` | build/mag/kearc_string_5x2.mag and build/spice/kearc_string_5x2.spice |
| `bin/kearc poles specs/lpf5.tcl` | the poles in rad/s, one a line |
| `bin/kearc sections specs/lpf5.tcl` | the first-order section and biquads with f0 and Q |
| `bin/kearc values specs/lpf5.tcl` | resistor strings, capacitors, level shift and injection legs |
| `bin/kearc gmid` | gm/ID tables of the op-amp and leg devices under build/gmid/ |
| `bin/kearc opamp specs/lpf5.tcl` | op-amp sizes, requirements and headroom, build/spice/kearc_opamp.spice |

kearc and every script under benches/ exit with status 1 when an argument
or an input is refused and 3 on an internal error, which also prints the
trace. A bench script that judges its figures also exits with 1 when one of
them fails. kearc gives 2 for a missing or unknown command.

For the bank, `k` is the number of units per LSB (1 to 16), `n_fix` the
fixed part in units (taken from `kearc range` when you give a
specification), and `bits` must be 7. For the string, `n` is the number of
series units (1 to 64) and `p` the number of parallel chains (1 to 4).

Running `bin/kearc range specs/lpf5.tcl` gives this for lpf5.

| Figure | Value |
|---|---|
| unit capacitance at tt | 41.41 fF |
| physical RC spread | 0.627 to 1.587 of nominal |
| n_fix | 77, 0.415 below its edge at 77.415 |
| fixed capacitor | 4.086, 4.000 and 3.919 units at cap low, nom and high |
| span reached | 0.598 to 1.629 of nominal |
| step | 0.79% of nominal |
| largest relative step | 1.33% at code 0 |
| base capacitance at k = 1 | 5.23 pF |

The range comes from the kit's parameters, temperature coefficients
included, because ngspice gives res_xhigh_po no temperature coefficient. It
counts each fixed capacitor at its own value at every corner, since the
kit's edge term does not scale with area. The tests compare the unit values
with ngspice at the process corners.

## Synthesis and the design point

doc/synthesis.md describes the poles, sections and component values, and
doc/gmid.md the gm/ID tables. `make study` sweeps the tables and runs the
noise against supply study, which rewrites doc/study.md and doc/study.svg.
The study computes, for each candidate base capacitance, input common mode,
leg device, leg Vds, injection set and input gm, the output noise at the
R-high, 85 C corner and the supply current at the R-low, 85 C corners. It
records its chosen point and the margins. specs/lpf5.tcl still carries an
earlier choice of the study, at vicm 0.55 V, until the design point revision
chooses again.

| Row | Limit | Chosen point, worse of with and without tc |
|---|---|---|
| noise at ss_rc_high_hot | 400 uVrms | 484 uVrms |
| supply at R low, 85 C | 3.0 mA | 4.62 mA |

No candidate point meets both rows, and both stay pending. In the quick
model, whose pair runs at gm/ID 14 over a tail at 12, the tail headroom at
ss, -40 C holds vicm to 0.50 V, so the level-shift resistors draw about 1 mA
and add noise, and the last biquad's op-amps need more gm than the supply
leaves for them. kearc opamp, with the pair at 15 over a tail at 16, allows
vicm up to 0.621 V. Both read the pair's Vsg at its own 0.3 V of drain, which
lies some 70 mV above the Vsg at 0.9 V. doc/study.md gives the figures.

The study chose legs on the input resistors only. The op-amp's section bench
then showed that the last biquad loses about two thirds of its Q that way and
cannot be centred, so specs/lpf5.tcl and specs/lpf3.tcl put legs at both ends
of every resistor between op-amps. The study gives its chosen point with legs at
both ends 434 uVrms and 6.94 mA, the worse of with and without the
temperature factor.

Those are the quick model's figures, which only rank the candidates. Its
op-amp noise takes each op-amp's excess over 4kT/gm from the measured
method at the specification's point (4.0 to 6.9), in place of the 2 it
assumed before. With the op-amps sized for noise by `bin/kearc opamp`, the
measured method gives
the specification's point 477 uVrms at ss_rc_high_hot, and the op-amps with
their legs and the shift current draw 7.33 mA at ff_rc_low_hot with the
temperature factor, before the 0.4 mA of the bias. doc/study.md gives both,
and derives the supply floor: every output branch is class A, so an op-amp
draws at least twice its measured peak plus its tail, and at lpf5's legs the
legs' own current sets every branch. The legs run at Vds 0.25 V, since at
0.30 V they leave triode at the bottom of the swing at ss, -40 C.

## Measured noise

`tclsh benches/noise.tcl specs/lpf5.tcl` measures the filter's output noise
at one corner, ss_rc_high_hot unless you give `corner=`. It adds three parts
in root-sum-square. The resistors come from the study's noise deck of the
whole filter with ideal op-amps. Each op-amp adds its own input-referred
spectrum from its noise bench through its noise gain. Each op-amp's legs add
their drain-current noise, whose spectrum over 4kT gm comes from the kit's
.noise of one leg device at its bias (kearc::leg::noise), times 4kT G_legs a
half, referred through the input pair's gm at the bench's operating point.
The legs' flicker corner lies at 0.1 to 0.8 MHz, inside the band, so the
whole spectrum counts.

ngspice gives the kit's resistor no thermal noise, so the op-amp's noise
bench puts a noise current of 4kT/R across each of the op-amp's own unit
chains. It finds the chains in the netlist that `kearc opamp` writes.

For lpf5 as it stands the script gives these figures (the run of
`make study` that doc/study.md names gives the same).

| Part at ss_rc_high_hot | uVrms |
|---|---|
| total | 477 |
| resistors and shift resistors | 357 |
| op-amps | 270 |
| legs, white factor 3.96 with flicker noise | 164 |

The method weighs each op-amp's spectrum with the noise gain of ideal
op-amps. A whole-filter run with bq2a's op-amp at transistor level reads
112 uVrms with its legs injecting and 95 uVrms with its legs as DC sinks,
where the method gives 137, so both checks against it are listed misses.
The bench's spectrum through each run's own noise gain gives the run's
figure, so the gap is the noise gain of the uncentred filter with one
transistor-level op-amp.

## The op-amp

`bin/kearc opamp specs/lpf5.tcl` sizes the fully differential folded-cascode
op-amp from the gm/ID tables and writes build/spice/kearc_opamp.spice, whose
header carries the device table and the requirements. It prints each
device's W, L, fingers, current, gm/ID and Vds against Vdsat, the
requirements of each integrator beside what the op-amp reaches, and a
headroom report of every branch current and every device at
ss_rc_high_cold and ff_rc_low_hot, with and without the resistors' physical
temperature factor. lpf3 names lpf5 as the owner of its op-amp, so
`bin/kearc opamp specs/lpf3.tcl` checks lpf5's op-amp against lpf3's
requirements and writes nothing.

The sizing takes each op-amp's input gm from input_gm, one value or one for
each op-amp, and the gm/ID of the input pair, the tail and the loads from
input_gm_id, tail_gm_id and load_gm_id. It serves a gm/ID on the strong
side of its table, so a pfet of L 0.15 um, whose gm/ID peaks in moderate
inversion, takes gm/ID 15. Each cascode keeps 20 % over its measured peak
(`peaks=estimate` takes the resistor-current estimate instead), and the
folding sources follow the replica current, 1/R. kearc opamp refuses a
point whose tail falls short of its 150 mV reserve at ss, -40 C, whose stack
under the output (the leg's Vds, its cascode and the nfet cascode) or over
it (the load and the pfet cascode) does not fit at the ends of the 0.4 V
swing at any corner, or whose legs leave triode at the bottom of the swing
by the model's own vdsat, and names what does not fit.

`make opamp-page` runs the op-amp's benches at the nine corners and the last
biquad with transistor-level op-amps, and rewrites doc/opamp.md, which gives
every figure with the run that made it. `tclsh benches/opamp_benches.tcl
specs/lpf5.tcl` and `tclsh benches/bq2_bench.tcl specs/lpf5.tcl` run the
benches alone and print every reading, and the second also scales the last
biquad's tails.

Each op-amp's output branches are class A, so each nfet cascode must carry
more DC current than the peak signal current it swings. `make peaks`
measures that peak. It runs every section of lpf5 and lpf3 alone with its
transistor-level op-amps and ideal legs, at tt and ff_rc_low_hot, driven by
two tones at the level that the section's output carries in the whole
ideal filter with 400 mV differential tones at its input. It does so for
tone pairs at 0.5, 1.0, 2.0 and 4.5 MHz, since the first sections carry
more below the bandedge. A transient of 13 us with a 4.88 ns largest step
keeps 3 us of settling and reads the next 10 us, and the run prints for
every op-amp the DC, least and greatest current of XNCP and XNCN, the peak
swing against kearc's resistor-current estimate, and each section's IMD3
from a rectangular DFT of 1024 points. It then writes specs/lpf5.peaks and
specs/lpf3.peaks with each op-amp's greatest peak at tt and the network it
was measured on. The op-amps of that run are sized from the estimate, which
lies above every measured peak. A line that starts with `tones: doubt:`
marks a reading taken while a cascode cut off or the section's IMD3 was past
the imd3 row, whose peak therefore reads low.

| Reading | Where it comes from |
|---|---|
| DC current | operating point of XNCP and XNCN |
| least, greatest | lowest and highest current over the 10 us window |
| peak swing | the larger of DC less least and greatest less DC, over both sides |
| estimate | the resistor currents at 0.4 V, kearc::opamp::estimate |
| IMD3 | the larger product at the two third-order frequencies against the mean of the tones |

kearc::tones::read_peaks refuses a peaks file that is missing, garbled,
lacks an op-amp of the design, or was measured on a network whose
capacitance or conductances differ by more than 1e-6, and tells you to run
`make peaks`.

## Cells

The leaf cells are drawn in Magic with devices from Magic's sky130
generators. doc/cells.md describes the unit resistor and the string,
doc/bank.md the capacitor cells, the bank and its measurements, and
doc/ci_budget.md what the filter's sign-off benches will cost in CI.

| Cell | Ports | Content |
|---|---|---|
| kearc_res_unit | A B VSS | one res_xhigh_po unit, 1.41 um wide |
| kearc_cap_unit | TOP BOT | one cap_mim_m3_1 unit, 4.4 um square |
| kearc_cap_fixed | TOP BOT | one larger MiM unit worth four units |
| kearc_cap_switched | VG OUT B BN VDD VSS | one MiM unit with its switches |
| kearc_bank_k1 | VG OUT B0..B6 BN0..BN6 VDD VSS | generated 7-bit bank, k = 1 |
| kearc_string_5x2 | A B VSS | generated resistor string, 5 series by 2 parallel |

## Measurements

`make measure` extracts the bank, the lone unit and the fixed capacitor with
`signoff extract` and runs benches/bank_measure.tcl on the bank at the nine
corners of the specification. It reads the capacitance between VG and OUT
and the extra load on OUT at 1 MHz, and the bank's phase at the 5 MHz
bandedge, at code 0, every bit alone, every major carry and every bit off
alone, with VG held at 0.65 V. It also reads the resistance of the switches.
doc/bank.md gives every figure and how each limit follows. The worst
readings of that run on kearc_bank_k1 are these.

| Check | Limit | Worst reading |
|---|---|---|
| capacitance against the kit's fixed part plus k code C_u | 2% | +9.18%, a listed miss |
| the same, with each pad's area term credited | 2% | +4.72%, a listed miss |
| bit weight against 2^j mean steps | 2% | bits 0 and 1 at +7.11% and +5.07%, listed misses |
| every major carry rises | | smallest step 45.5 fF |
| largest step over the capacitance below it | 1.5% | 1.36% |
| phase Re/Im at 5 MHz | 0.95 mrad | 0.81 mrad |
| extra load of an off unit of one bit, share of C_u | 5% | 5.03% to 12.9% at ss_rc_low_hot, listed misses |

Most of the first miss is Magic's extraction, which couples each unit's
metal4 pad to its metal3 plate through the capm. The measurement credits
only the pad's area term, which the capm certainly screens in silicon, and
the rest is the bank's own wiring. signoff/pending carries the fault as a
'tool:' row and the bank's own misses in its bank row.

`make budget` measures one ngspice start, one transient point and one AC
point of a proxy deck of the whole filter's size and rewrites
doc/ci_budget.md, a table of benches times corners times samples times run
time. `make test` writes the same page to build/ci_budget.md. The page puts
the filter's sign-off at 56 minutes of CI on 8 cores and 197 minutes on 2
cores, against a limit of 60, most of it in the IMD transients. The rest of
CI now holds the op-amp's tests and page, about 3.4 minutes. The readings
move with the load of the machine, and earlier runs read 43 and 161, 53 and
196, and 49 and 182 minutes.

## Sign-off and open items

signoff/lpf5.toml lists the cells and includes the locked limits in
signoff/lpf5.limits.toml, which no project file changes. signoff/pending
holds every row, cell, check and fault that is not met yet, each with its
reason, and CI prints it. doc/design_review.rst follows each failing case
that the reviews found.

## Tests

`make test` runs tests/run, which reports each case as PASS or FAIL and ends
with a line `N passed, N failed`. A case that fails and is listed in
tests/misses is reported as a miss and does not fail the run. A listed case
that passes or does not run fails the run. tests/run then signs off with
`signoff run signoff/lpf5.toml -v` apart from the count, prints its last
line, and fails when signoff exits with an error.
