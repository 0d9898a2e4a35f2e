Design review
=============

This table follows every failing case that the reviews of the plan found, and
the project's cases from a second review. Each row says how bad the case is,
what the design does about it, which test or run covers it, and whether that
cover exists yet. A row stays open until its build step lands.

Severity follows the review. Critical means a binding row or an acceptance
could not be met as planned, serious means it would likely fail or cost a
redesign.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 28 20 8

   * - Case
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
     - Status
   * - R1
     - Native triode legs need 1.0 V to 2.1 V of DC current per unit gm, so at
       the 4 pF to 8 pF that noise asks for the legs alone draw 2 mA to 4.7 mA
       at R low and 85 C. The low-threshold device cuts off at the bottom of
       the swing.
     - critical
     - Legs only where an op-amp's output-current equation needs them, and a
       noise against supply study that fixes the design point before any
       filter layout. The study (doc/study.md) finds no point that meets
       both rows. Its chosen point, native legs of L 0.9 um at Vds 0.30 V
       on the input resistors, vicm 0.50 V and the built 5.23 pF bank, reads
       484 uVrms and 4.62 mA with each op-amp's measured excess over
       4kT/gm. Every other leg device leaves triode at the bottom of the
       swing. The measured method gives the specification's point 477 uVrms
       with its op-amps sized for noise.
     - The study, make study, run in tests/run. The supply row at nine
       corners comes with the whole filter.
     - study covered, rows open
   * - R2
     - A replica that sets the triode's own gm misses the leg seen through its
       cascode by 20% to 52%.
     - critical
     - Replica and monitor treat the whole leg, drains held at the folding
       node, with one loop on VCONT and one on the replica current.
     - The gm_track row, and the monitor against @m[gm] of the in-circuit legs.
     - open
   * - R3
     - The kit's res_xhigh_po has no thermal noise and no temperature
       coefficient in ngspice, so the noise row would pass at any capacitance
       and the simulated RC spread is too narrow.
     - critical
     - The noise bench adds 4kT/R across every string. The bank range is
       computed from the kit's physical parameters, temperature included.
     - tests/range.test compares the unit values with ngspice at five
       process corners, tests/check_range.py recomputes the range with
       numpy. The study's noise uses ideal resistors at the corner value,
       with and without the physical temperature coefficient, and
       tests/check_noise.py recomputes it in numpy. The added-noise
       comparison comes with the noise bench.
     - range and study covered, noise bench open
   * - R4
     - One leg per resistor gives wrong legs, since local feedback resistors
       need none.
     - serious
     - Legs follow each op-amp's output-current equation. kearc values
       gives one leg a half for each input resistor, none for local
       resistors, and with legs=both one more at each driving end.
     - tests/check_values.py balances each op-amp's leg currents against
       its output-current equation with legs on inputs and at both ends.
     - covered
   * - R5
     - A halved Q resistor passes once the centring step undoes it and the
       ripple is measured up to the measured bandedge.
     - serious
     - The patch acts on the centred value, the code is chosen on the -3 dB
       frequency and the ripple is read over the fixed band. kearc values
       gives the nominal -3 dB frequency of the ideal response, 5.1691 MHz
       for lpf5 and 2.3350 MHz for lpf3.
     - The halved-Q fault, failing the ripple row. tests/check_poles.py
       compares the -3 dB frequency with scipy.
     - frequency covered, fault open
   * - R6
     - The common-mode loop runs out of range because leg, output and
       constant-gm currents follow the corners differently.
     - serious
     - The loop steers the pfet loads through a mirrored diode, and the
       folding sources are sized from the legs' current at every corner,
       so no folding source or cascode runs out of current. kearc opamp's
       headroom report gives every branch current at ss_rc_high_cold and
       ff_rc_low_hot, with and without the temperature factor. The output
       common mode sits 9 to 35 mV below vocm at the extremes and up to
       74 mV below at ff_rc_high_cold in the common-mode bench, P17.
     - kearc opamp, tests/opamp.test at tt, and the opamp-headroom line of
       benches/opamp.tcl at both extremes, a listed miss for P15.
     - covered
   * - R7
     - The code search cannot see the whole reach of the bank, and a failed
       measure keeps a stale value.
     - serious
     - Sweep 0.4 to 2.5 times nominal, record a missing crossing as above or
       below, unset before every measure, quit 1 when one is missing.
     - Search tests with crossings just outside the sweep, and an exhaustive
       sweep.
     - open
   * - R8
     - A 1025-point record is padded to 2048 points and moves the FFT bins.
     - serious
     - Exactly 1024 points, with the maximum step at most one eighth of the
       output step.
     - The passive RC floor test at -80 dBc.
     - open
   * - R9
     - Off bank units with a plate on VSS hang a code-dependent load of up to
       1.2 C0 on the op-amp output and spread BQ2's Q.
     - critical
     - The switched unit ties an off unit's free plate to its own output
       through a CMOS switch.
     - The output-loading measurement of the extracted bank against code
       (make measure), and later the ripple row near codes 0 and 127.
     - bank covered, ripple open
   * - R10
     - ngspice's expansion of kit subcircuits grows faster than the instance
       count and would take half the CI time before any analysis.
     - serious
     - Fixed capacitance from larger units, one device per switch and bit,
       and a CI budget counted as starts times the measured start time.
     - doc/ci_budget.md, from one start, one transient point and one AC
       point of a proxy deck of the filter's size (make budget), and the run
       time that .ci/run prints. The whole filter's own runs replace the
       proxy when it is built.
     - open
   * - R11
     - A bank floor of 0.65 lies under the kit's physical spread, so high RC
       at -40 C misses the bandedge at code 0.
     - moderate
     - kearc range computes n_fix and the span from the kit's parameters and
       reaches 0.598 to 1.629 of nominal.
     - tests/range.test and tests/check_range.py, and later the bandedge row
       at the cold high-RC corners.
     - range covered, row open
   * - S1
     - With a 6-bit bank and the code closest to nominal, a filter tuned half
       a step low reads 1.33 dB to 1.70 dB of ripple over the fixed band,
       above the 1.3 dB limit. The ideal response confirms it, 0.63% low
       already reads 1.30 dB.
     - critical
     - The bank has 7 bits over the same span, and the code search keeps the
       highest code whose -3 dB frequency is not below nominal, so the error
       lies between 0 and one step, at most 1.33% by the range and 1.36%
       in the extracted bank.
     - tests/check_quantization.py on the ideal response. The code search
       itself comes with the whole filter.
     - bank covered, search open
   * - S2
     - ngspice keeps res_xhigh_po at the same value from -40 C to 85 C (6821,
       6824 and 6816 Ohm at ll for the unit), while the kit's coefficients
       put it 13% lower at 85 C, so leg and constant-gm currents on silicon
       exceed the simulated supply current.
     - serious
     - The supply, gmtrack, ac and imd benches also run with each string's
       sheet resistance scaled by its temperature factor, and the worse
       result stands.
     - Those benches, when built.
     - open
   * - S3
     - A leg of several series units under one unit cascode does not track
       its resistor, and a one-unit monitor cannot see it.
     - serious
     - A leg of n series units stacks n triodes and n cascodes, repeated p
       times, and every distinct leg is compared with its 1/R at each corner.
     - The injection sizing step, when built.
     - open
   * - S4
     - Replica mismatch of 1% shifts every leg's gm by about 11%, and gmtrack
       never runs with mismatch.
     - serious
     - gmtrack runs over fixed-seed mismatch samples against the same 8%
       limit, and those samples set the replica increment and leg count.
     - The gmtrack bench, when built.
     - open

   * - P1
     - Magic's sky130A extraction in signoff counts each MiM unit's metal4
       pad over its metal3 plate through the capm, 1.93 fF a unit, so the
       extracted bank reads up to 9.2% above the kit's fixed part and units
       against a 2% limit. The stand-in credited the whole 1.93 fF, of
       which only the 1.35 fF area term is certainly spurious.
     - moderate
     - None in the design. The stand-in credits each device with its pad's
       area term alone, computed from the cell's pad and the technology's
       metal4 over metal3 overlap. The bank then still reads up to 4.7% high
       from real wiring, which the bank's pending row carries. The test that
       watched signoff's extraction is gone.
     - make measure (bank-capacitance-kit-unit and
       bank-capacitance-credited, both listed misses), the credit tests of
       tests/measure.test, and the probe in tests/cases/pad_probe/.
     - open, tool
   * - P2
     - The off-unit load was judged over codes that average many units and
       passed at 2.7%, while bits 0 and 1 alone load OUT by 8.3% and 5.4% of
       a unit.
     - minor
     - The load is judged one bit at a time, at codes 127 - 2^j, at every
       corner. With the wider VG switch of P3 every bit misses at
       ss_rc_low_hot, from 5.03% (bit 6) to 12.9% (bit 0).
     - bank-off-load-bit0 to bit6, listed misses, and the load tests of
       tests/measure.test.
     - open
   * - P3
     - The switch check limited the second-order drop of the capacitance
       reading at 1 MHz, which admits a switch time constant of about 5 ns,
       while the filter sees the first-order lead at the bandedge. Its tests
       set every code to exactly code times C_u, so an inverted scaling
       passed, and the bench named the k = 1 cell. The 1.0 um VG switch led
       by 2.37 mrad at ss, 85 C, worth about 0.12 dB of ripple.
     - serious
     - The bank's phase Re/Im at 5 MHz is judged at every code and corner
       against 0.95 mrad, the lead that costs 0.05 dB of ripple. The VG
       switch is 3.0 um a unit with paired fingers on a shared diffusion,
       and reads 0.81 mrad at worst. The extraction holds no wire
       resistance, which a hand estimate puts at more than the switch's.
     - bank-phase and bank-phase-against-switch in make measure,
       tests/check_bank_phase.py, the phase and k = 2 stand-in tests of
       tests/measure.test.
     - covered, open for wire resistance
   * - P4
     - Bit weights were not judged. With the bit-0 unit removed the step
       from code 0 to 1 fell from 46.7 fF to 5.3 fF and every check but the
       listed miss passed.
     - serious
     - Each bit's weight is judged against 2^j mean steps of the bank, every
       major carry for a rising step, and the largest step against the 1.5%
       that the quantization check covers.
     - bank-bit-weight-bit0 to bit6 (bits 0 and 1 listed misses),
       bank-monotonic and bank-largest-step in make measure, the dead bit,
       doubled bit and limit tests of tests/measure.test.
     - covered
   * - P5
     - Failing paths passed. Deleting the guard on ngspice's exit status
       failed no test, tests/run counted a listed miss that passed or did
       not run as a pass and signoff's verdict as a test, and .ci/run
       ignored a failed install.
     - serious
     - A stub ngspice that prints good figures and exits 1 fails every
       judge. tests/run fails a listed miss that it did not see fail, runs
       signoff apart from the count and gates on its exit status, and a
       measurement must print its end marker. .ci/run stops on a failed
       install and installs only tcl, make, patch, numpy and scipy.
     - bench-stub-exit in tests/measure.test, tests/budget.test, tests/run.
     - covered
   * - P6
     - Figures in doc/bank.md had no committed command, and the first line
       of doc/start_time.md named the wrong output.
     - minor
     - The measurement takes codes= and prints every figure that
       doc/bank.md quotes. The pad probe is a case in tests/cases/pad_probe/
       with its command. doc/start_time.md is gone.
     - doc/bank.md names the command beside each figure.
     - covered
   * - P7
     - n_fix sat 0.02 above its rounding edge, and the fixed capacitor is
       4.09 units at cap low and 3.92 at cap high, which the range ignored.
       The extracted bank's largest step, 1.43%, lay beyond the 1.35% that
       the quantization check covered.
     - moderate
     - kearc range counts the fixed capacitor at each corner's value. n_fix
       is now 77, 0.415 below its edge at 77.415. The quantization check
       covers steps up to 1.5%, and the bank measurement judges the
       extracted step against it.
     - tests/range.test, tests/check_range.py, tests/check_quantization.py
       and bank-largest-step.
     - covered
   * - P8
     - The CI budget counted only ngspice starts, from power laws fitted to
       decks of one device kind. An IMD transient of the filter's size costs
       some 80% of all bench time.
     - serious
     - doc/ci_budget.md measures one start, one transient point and one AC
       point of a proxy of the filter's size and budgets every bench, corner
       and sample. On 8 cores CI would take 56 minutes, on 2 cores 197
       minutes against the 60-minute limit, most of it in the IMD
       transients (43 and 161, 53 and 196, and 49 and 182 minutes in
       earlier runs).
     - make budget, tests/budget.test. R10 stays open until the filter's
       own runs replace the proxy.
     - open

   * - P9
     - n x p strings of the 8025 Ohm unit cannot meet 0.5% on every R_k C_i
       at a 5 pF base, where the biquads' resistors are 0.7 to 4 units and
       the nearest n/p lies up to 25% away. Moving an integrator's fixed part
       by whole units, as planned, makes that capacitor's share change with
       the code by about 0.5% a unit.
     - serious
     - Local, loop and input resistors take a second string in parallel
       where one is too coarse, and the scale of each driving node makes
       the later sections' input resistors exact. No fixed part moves. lpf5
       reads a worst R_k C_i of 0.149%, lpf3 0.160%.
     - kearc values stops beyond 0.5%, tests/values.test, and
       tests/check_values.py against scipy in ngspice.
     - covered
   * - P10
     - The pfet_01v8 input pair of L 0.15 um needs about 1 V of Vsg at ss,
       -40 C at the current its tracked gm asks for, so the tail keeps its
       150 mV reserve only up to vicm 0.55 V. At that level the shift
       resistors draw about 1 mA at R low, 85 C and add to the noise.
     - critical
     - None yet. The study records it and keeps the noise and supply rows
       pending with its figures.
     - doc/study.md, make study.
     - open
   * - P11
     - With legs at both ends, a driving-end leg takes its gate from the
       opposite half, so a common-mode change at the op-amp outputs moves
       its current against the resistor's, 2 gm per volt per leg, which the
       common-mode loop must carry.
     - moderate
     - The op-amp step put legs at both ends, P13. A driving-end leg gated
       from the opposite half sinks more current under an output whose
       opposite half rises, so at common mode it adds to the loop's own
       feedback. The section bench's legs follow their gates about vocm and
       carry this current, but the common-mode loop bench holds the legs at
       their DC current.
     - The section bench in part. The common-mode bench with real legs
       comes with the injection step.
     - open
   * - P12
     - The kit's @m[gm] and @m[gds] belong to the device's internal nodes,
       behind its source and drain diffusion resistance, and read up to 6.7%
       above the slope at the terminals. The pfet of L 0.15 um has a gm/ID
       that is not monotonic in Vsg at tt.
     - moderate
     - kearc gmid folds the diffusion resistances back into gm and gds, and
       its interpolation refuses a value that the column crosses more than
       once.
     - tests/gmid.test, against finite differences and a direct operating
       point.
     - covered
   * - P13
     - With legs on the input resistors only, each op-amp of the last
       biquad still drives the resistor into the other summing node and its
       own shift resistors. The summing node's conductance over the input gm
       amplifies that current into damping, and the section bench reads Q
       65% low at every corner, which no Q resistor can centre.
     - critical
     - Legs at both ends of every resistor between op-amps, in
       specs/lpf5.tcl and specs/lpf3.tcl. The study puts that point at 385
       uVrms and 6.80 mA with the temperature factor.
     - The section bench of benches/opamp.tcl, doc/opamp.md.
     - covered
   * - P14
     - Every leg's signal current passes the nfet cascode of its folding
       node, so each cascode carries at least its output's peak current, and
       the pfet loads carry that and the output's DC current into the shift
       resistors. The sized op-amps with their legs and the shift current
       draw 7.15 mA at ff_rc_low_hot with the temperature factor, before the
       bias.
     - critical
     - None within the op-amp. The legs' step may lower their DC current
       with a raised source rail, which the sizing takes from its leg table.
     - kearc opamp's supply lines, doc/opamp.md.
     - open
   * - P15
     - The leg's Vds of 0.30 V and 0.1 V for its cascode below the folding
       node, and the nfet cascode's Vdsat below the 0.5 V bottom of the
       output swing, leave the folding node a window of about 11 mV. The
       replica bias holds it within 19 mV of the legs' reserve, and at 0.4
       V peak the nfet cascode leaves saturation by up to 11 mV at
       ss_rc_low_hot.
     - serious
     - The legs run at Vds 0.25 V, and kearc opamp checks the stacks under
       and over the output (T17). The folding node now keeps at least 6 mV
       at the extremes. At 0.4 V peak the nfet cascodes hold, but the pfet
       cascode of fos leaves saturation by 4 mV at ff_rc_low_hot, since the
       loads at gm/ID 5 take most of the room over a 0.9 V output.
     - The opamp-headroom line of benches/opamp.tcl passes, and its
       opamp-swing-margin_v line is a listed miss.
     - open
   * - P16
     - The last biquad's Q spreads over the corners with transistor-level
       op-amps and ideal legs. A first sizing read 8.1%, from the short input
       devices' output conductance, which takes a share of the legs' current
       at the folding node that moves with the process corner.
     - critical
     - Input cascodes with their gates on VSS cut it to 3.41% over the
       corners, and 20.8% with tracking errors of -8% to +8%, against about
       1% that the ripple budget leaves. Q moves 1.1% per % of tracking
       error at tt. Doubling the tail of both op-amps, with the folding
       sources raised by as much, left the spread at 4.6% with a folding
       source out of saturation at three corners (tclsh
       benches/bq2_bench.tcl specs/lpf5.tcl), so a larger gm alone does not
       close the gap. The op-amps sized for noise read 4.53% and 22.4%.
     - The opamp-section-q-spread and opamp-section-q-tracking lines of
       benches/opamp.tcl, listed misses.
     - open
   * - P17
     - The error amplifier's transconductance leaves an output common-mode
       error where the load current the corner asks for departs from the
       error pair's balance at tt, up to 74 mV at ff_rc_high_cold.
     - moderate
     - None yet. It eats the nfet cascode's headroom, P15.
     - The common-mode bench of benches/opamp.tcl.
     - open
   * - P18
     - The first op-amp drained each input device under the output of the
       same side, which gives (OUTP - OUTN) = -A (INP - INN), so every
       integrator that kearc values wires would have been a positive
       feedback loop.
     - critical
     - Each input device drains under the opposite output.
     - The loop bench reads the sign at every corner, and tests/opbench.test
       and tests/bq2bench.test at tt.
     - covered
   * - P19
     - The differential loop of bq1b kept 57.4 degrees of phase margin at
       ss_rc_low_hot against the project's 60, from the input cascode's
       source node and the folding node at its 0.6 GHz crossing. The
       op-amps sized for noise keep at least 69.3 degrees (bq2a at
       ss_rc_low_hot), but their common-mode loop keeps 59.7 degrees in fos
       at ss_rc_high_hot, from the larger gates of the quiet loads on the
       error amplifier's output.
     - moderate
     - The sense zero moved from 25 MHz to 12 MHz, where the common-mode
       margin peaks (52.8 degrees at 25 MHz over three corners).
     - The opamp-loop-pm_deg line of benches/opamp.tcl passes, and its
       opamp-cmloop-pm_deg line is a listed miss.
     - open
   * - P20
     - With its legs in place, an op-amp in its integrator reaches 0.564 V
       of differential output at 1 dB of gain loss at bq2a ss_rc_low_cold
       against the project's 0.8 V (0.733 V at bq1b before the loads ran at
       gm/ID 5). The swing deck trims its outputs again with gmin stepping
       where a direct solution latches them beyond the rails, a state that
       only the ideal legs can hold. The DC bench still lets the op-amp
       carry its local resistor's current, which at signal frequencies
       returns through the capacitor.
     - moderate
     - None yet.
     - The opamp-swing-swing_v line of benches/opamp.tcl, a listed miss.
     - open
   * - P21
     - The input pair's Vsg came from tables swept at 0.9 V of drain, but the
       input cascode holds the pair's drain some 0.3 V below its source,
       where the short pfet's threshold sits some 70 mV higher. At tt the
       tail margin read 337 mV from the tables against 275 mV at bq2a's
       operating point, so the tail check and the review's probe let vicm
       rise some 50 mV too far.
     - serious
     - kearc gmid sweeps pair tables of pfet_01v8 at 0.3 V of drain, and the
       op-amp's input devices and the study's pairs take their Vsg and
       density from them. The tail margin now reads 268 mV against 275 mV,
       and vicm may rise to 0.621 V at ss, -40 C, not to 0.66 V.
     - tests/opamp.test (tail-margin-against-point,
       stack-against-point, opamp-vicm-reaches as a listed miss),
       tests/gmid.test (gmid-pair-drain).
     - covered
   * - P22
     - The loop and Q figures of doc/opamp.md come from ideal integrating
       capacitors, while the extracted banks' VG switches load the summing
       nodes.
     - moderate
     - doc/opamp.md and the ripple row of signoff/pending now say so.
     - No bench yet.
     - open
   * - T16
     - The legs' floor and the class-A floor add through the tails. At each
       folding node the legs and the folding source carry the pfet load's
       DC plus half the tail, and the load's DC must exceed the peak that
       its cascode swings. kearc's estimate of that peak, the resistor
       currents at 0.4 V, reads 823 uA a side at tt over the five op-amps,
       and the two-tone runs read 459 uA, so branches sized to the estimate
       cost current and branches sized below the peak cut off at the IMD
       peaks.
     - serious
     - The folding sources follow the replica current, 1/R, and are sized
       at the case that leaves their cascode least. Every cascode keeps 20 %
       over its measured peak, the greatest over two-tone runs of each
       section at tone pairs from 0.5 to 4.6 MHz with the filter's own
       levels (specs/lpf5.peaks, make peaks). Each op-amp's tail pays for
       its input gm. doc/study.md derives the floor and checks it against
       kearc opamp's supply lines within 0.5 %. At lpf5's legs (Id/gm
       0.95 V) the legs carry every branch, and the op-amps draw 7.33 mA at
       ff_rc_low_hot with the temperature factor.
     - tests/opamp.test (cascode-carries-peak, fold-balance,
       fold-follows-r, fold-binds, fold-floor-lpf5, peaks-estimate-above),
       tests/tones.test, the study-floor-check line of make study. The
       least cascode current of the whole filter's IMD transient comes with
       the imd bench.
     - sizing covered, supply row open
   * - T17
     - The leg stack does not fit under a 0.65 V output common mode. At the
       bottom of the swing the output sits at 0.25 V, under the leg's Vds,
       its cascode and the nfet cascode. lpf5's own legs at Vds 0.30 V left
       the stack 17 mV short at ff_rc_low_hot with the temperature factor
       and left triode at ss, -40 C by 10 mV.
     - serious
     - kearc opamp checks the stacks under and over the output at the ends
       of the swing at every corner and mode, and the legs' triode by the
       model's own vdsat at every corner, and refuses with a message that
       names the stack or the corner. lpf5 and lpf3 run their legs at Vds
       0.25 V, which keeps 40 mV of triode margin.
     - tests/opamp.test (stack-margin-inside, stack-margin-past,
       stack-under-065, stack-under-lpf5, stack-over, legs-triode,
       legs-stack-first), tests/leg.test (the triode check 1 mV either side
       of vdsat).
     - covered
   * - T19
     - ngspice gives res_xhigh_po no thermal noise, so the op-amp's noise
       bench missed the noise of its own unit chains, and loads degenerated
       by unit resistors would read too quiet.
     - moderate
     - The noise bench finds every chain of unit resistors in the op-amp's
       netlist and adds 4kT/R across its ends from an ideal resistor whose
       current a controlled source copies. Against ideal noisy resistors in
       place of the chains, bq1a at ss_rc_high_hot read 29.2624 against
       29.2636 uVrms, and chain by chain 2.748 against 2.749 uV. The chains
       are 0.2 % of the op-amp's noise power today, since no load is
       degenerated.
     - tests/opbench.test (opbench-chains-hand, opbench-chains-lpf5,
       opbench-noisy-netlist, opbench-prepare-noise-chains,
       opbench-live-chains-ideal, opbench-live-chains-dropped).
     - covered

Runs behind the figures
-----------------------

The S1 figures come from tests/check_quantization.py (scipy's analog
Chebyshev response, 10 kHz to 5 MHz). The S2 values come from a one-resistor
ngspice deck at the ll library with ``set temp`` at -40, 27 and 85 C, and the
85 C value on silicon from the kit's body coefficients as kearc range applies
them. The P figures come from make measure on the bank of this commit, as
doc/bank.md gives them, and from tests/check_bank_phase.py for the ripple
share of the phase. The P8 figures come from make budget, as
doc/ci_budget.md gives them. The P9 figures come from ``bin/kearc values``
on specs/lpf5.tcl and specs/lpf3.tcl, the R1 and P10 figures from make
study, as doc/study.md gives them, and the P12 figures from the comparison
in tests/gmid.test. The R6 and P13 to P20 figures come from the run of
benches/opamp.tcl that doc/opamp.md names, and from ``bin/kearc opamp
specs/lpf5.tcl``. The T16 figures come from make peaks and make study, as
doc/study.md gives them, the T17 figures from ``bin/kearc opamp`` on lpf5
with Vds 0.30 V and from tests/leg.test, and the T19 figures from the live
chain cases of tests/opbench.test.
