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
with their generators and measurements. signoff/pending lists everything of
the specification that is not built or not met yet.

## Set-up

On a fresh machine of this project's kind, two commands do all the set-up
and checking.

| Command | What it does |
|---|---|
| `make` | builds lpf5 as far as it exists and signs it off with `signoff run signoff/lpf5.toml` |
| `make test` | runs the unit tests, the independent numpy and scipy checks, builds the cells, measures the extracted bank and signs off |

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

For the bank, `k` is the number of units per LSB (1 to 16), `n_fix` the
fixed part in units (taken from `kearc range` when you give a
specification), and `bits` must be 7. For the string, `n` is the number of
series units (1 to 64) and `p` the number of parallel chains (1 to 4).

Running `bin/kearc range specs/lpf5.tcl` gives this for lpf5.

| Figure | Value |
|---|---|
| unit capacitance at tt | 41.41 fF |
| physical RC spread | 0.627 to 1.587 of nominal |
| n_fix | 74 |
| span reached | 0.599 to 1.626 of nominal |
| step | 0.81% of nominal |
| largest relative step | 1.35% at code 0 |
| base capacitance at k = 1 | 5.12 pF |

The range comes from the kit's parameters, temperature coefficients
included, because ngspice gives res_xhigh_po no temperature coefficient.
The tests compare the unit values with ngspice at the process corners.

## Cells

The leaf cells are drawn in Magic with devices from Magic's sky130
generators. doc/cells.md describes the unit resistor and the string,
doc/bank.md the capacitor cells and the bank, and doc/start_time.md the cost
of one ngspice start by kind of device and for the whole filter.

| Cell | Ports | Content |
|---|---|---|
| kearc_res_unit | A B VSS | one res_xhigh_po unit, 1.41 um wide |
| kearc_cap_unit | TOP BOT | one cap_mim_m3_1 unit, 4.4 um square |
| kearc_cap_fixed | TOP BOT | one larger MiM unit worth four units |
| kearc_cap_switched | VG OUT B BN VDD VSS | one MiM unit with its switches |
| kearc_bank_k1 | VG OUT B0..B6 BN0..BN6 VDD VSS | generated 7-bit bank, k = 1 |
| kearc_string_5x2 | A B VSS | generated resistor string, 5 series by 2 parallel |

## Measurements

`make measure` extracts the bank, the lone unit, the switched unit and the
unit resistor with `signoff extract` and runs benches/bank_measure.tcl on the
bank. It reads the capacitance between VG and OUT and the extra load on OUT at
codes 0, 1, 63, 64 and 127, with VG held at 0.65 V, and times ngspice starts
of decks of banks, switched units and unit resistors, writing
build/start_time.md. `make start-time` does the same and rewrites
doc/start_time.md. The figures below come from that run on kearc_bank_k1.

| Check | Limit | Worst reading |
|---|---|---|
| capacitance against k (n_fix + code) C_u, with the kit's C_u | 2% | +6.65% at code 1, a listed miss |
| the same, with a lone unit's extracted plate coupling added to C_u | 2% | +1.90% at code 1 |
| extra load of an off unit on OUT, share of C_u | 5% | 2.67% |
| switch time constant, as reading error at 1 MHz | 0.1% | 0.003% |

The first check misses because Magic's extraction couples each unit's
metal4 pad to its metal3 plate through the capm, which shields them in
silicon. doc/bank.md shows the probe, and signoff/pending carries it as a
'tool:' row.

The start-time run of `make start-time` puts one ngspice start of the whole
extracted filter at about 15 s, most of it for reading the kit's models and
expanding its transistors, so the 120 or so starts of the filter's sign-off
take about 4 minutes on 8 cores. doc/start_time.md gives the decks, the laws
by device kind and how far each holds.

## Sign-off and open items

signoff/lpf5.toml lists the cells and includes the locked limits in
signoff/lpf5.limits.toml, which no project file changes. signoff/pending
holds every row, cell, check and fault that is not met yet, each with its
reason, and CI prints it. doc/design_review.rst follows each failing case
that the reviews found.

## Tests

`make test` runs tests/run, which reports each case as PASS or FAIL and ends
with a line `N passed, N failed`. A case that fails and is listed in
tests/misses is reported as a miss and does not fail the run.
