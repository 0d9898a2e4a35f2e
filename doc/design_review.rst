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
       filter layout.
     - The study of build step 2 and the supply row at nine corners.
     - open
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
       numpy. The noise comparison comes with the noise bench.
     - range covered, noise open
   * - R4
     - One leg per resistor gives wrong legs, since local feedback resistors
       need none.
     - serious
     - Legs follow each op-amp's output-current equation.
     - A netlist test of the summed leg gm per op-amp.
     - open
   * - R5
     - A halved Q resistor passes once the centring step undoes it and the
       ripple is measured up to the measured bandedge.
     - serious
     - The patch acts on the centred value, the code is chosen on the -3 dB
       frequency and the ripple is read over the fixed band.
     - The halved-Q fault, failing the ripple row.
     - open
   * - R6
     - The common-mode loop runs out of range because leg, output and
       constant-gm currents follow the corners differently.
     - serious
     - The loop steers the pfet loads, and the headroom report gives every
       branch current at both extremes.
     - The headroom report at nine corners.
     - open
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
     - The start-time measurement by device kind in doc/start_time.md
       (about 15 s a start of the whole filter, made by make start-time) and
       the run time that .ci/run prints.
     - covered
   * - R11
     - A bank floor of 0.65 lies under the kit's physical spread, so high RC
       at -40 C misses the bandedge at code 0.
     - moderate
     - kearc range computes n_fix and the span from the kit's parameters and
       reaches 0.599 to 1.626 of nominal.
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
       lies between 0 and +1.35%.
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
     - Magic's sky130A extraction in signoff couples each MiM unit's metal4
       pad to its metal3 plate through the capm, about 1.9 fF a unit, so the
       extracted bank reads 6.0% to 6.7% above the unit count times the
       kit's unit against a 2% limit.
     - moderate
     - None in the design, since silicon has no such coupling. The pad stays
       as the generator draws it, a 'tool:' row records the fault, and a
       stand-in check adds the lone unit's extracted coupling to C_u.
     - make measure (bank-capacitance-kit-unit, a listed miss, and
       bank-capacitance-extracted-unit), and bank-fault-extraction in
       tests/bank.test, which fails once the fault is gone.
     - open, tool
   * - P2
     - The off-unit load is judged at codes 0, 1, 63 and 64, which average
       over many units. Bits 0 and 1 alone load OUT by 8.3% and 5.4% of a
       unit, because their exit and trunk wiring is shared by one or two
       units. In absolute terms that is 3.4 fF and 4.5 fF.
     - minor
     - None yet. The code-dependent load of the whole bank stays at 2.7% of
       a unit per off unit.
     - The per-bit table in doc/bank.md.
     - open

Runs behind the figures
-----------------------

The S1 figures come from tests/check_quantization.py (scipy's analog
Chebyshev response, 10 kHz to 5 MHz). The S2 values come from a one-resistor
ngspice deck at the ll library with ``set temp`` at -40, 27 and 85 C, and the
85 C value on silicon from the kit's body coefficients as kearc range applies
them.
