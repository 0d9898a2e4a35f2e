# Filter synthesis

kearc turns a specification into poles, sections and sized components in
three steps that run in tclsh alone. `kearc poles` gives the Chebyshev
poles, `kearc sections` pairs them into a first-order section and biquads,
and `kearc values` sizes every resistor string, the level-shift resistors
and the injection legs for a chosen base capacitance and op-amp input
common mode. Nothing is written under build/, and a bad parameter stops the
command with a message that names it and its allowed range.

## Poles and sections

The poles come in closed form from |H|^2 = 1/(1 + e^2 c_n^2). You give a
specification file or the three figures directly.

| Command | Prints |
|---|---|
| `bin/kearc poles specs/lpf5.tcl` | one pole a line, real and imaginary part in rad/s |
| `bin/kearc poles order=5 ripple=1.0 bandedge=1` | the same for a 1 Hz bandedge |
| `bin/kearc sections specs/lpf5.tcl` | the sections with f0 and Q, and the -3 dB frequency |

The real pole comes first, then each conjugate pair with its upper pole
first, in order of rising Q. The sections follow the same order, so the
cascade runs from the first-order section to the biquad of highest Q. The
-3 dB frequency is the half-power point of the ideal response, on which the
code search later tunes the filter. `bin/kearc sections specs/lpf5.tcl` and
`bin/kearc sections specs/lpf3.tcl` print the following.

| Design | Section | f0 (MHz) | Q |
|---|---|---|---|
| lpf5 | fos | 1.4475 | |
| lpf5 | bq1 | 3.2760 | 1.3988 |
| lpf5 | bq2 | 4.9707 | 5.5564 |
| lpf5 | -3 dB | 5.1691 | |
| lpf3 | fos | 1.2529 | |
| lpf3 | bq1 | 2.1377 | 1.7062 |
| lpf3 | -3 dB | 2.3350 | |

| Parameter | Allowed |
|---|---|
| order | a whole number from 1 to 9 |
| ripple | 0.01 dB to 3.0 dB |
| bandedge | 1e-3 Hz to 1e10 Hz on the command line, 1e3 Hz to 1e9 Hz in a specification |

## Component values

`bin/kearc values specs/lpf5.tcl` sizes the design point that the
specification records. You can override it with `base_pf=`, `k=`, `vicm=`
and `legs=`, and choose the printed view with `view=`.

| View | Content |
|---|---|
| table | sections, capacitors, every resistor with its strings and error, level shift, legs per op-amp |
| spice | a subcircuit of ideal resistors and capacitors with one `opamp` instance per integrator, for benches and tests |
| strings | every string by its end nets, one line a half, for the noise bench |
| legs | every injection leg with its op-amp, the output it serves, its gate net and its string |

The network is a lossy integrator for the first-order section and a lossy
integrator followed by an integrator for each biquad, its loop closed by a
crossed connection of the differential pair. Node scaling gives every
op-amp output the same peak over frequency as the filter's output. Each
integrating capacitor is k_i times the base capacitance, which is the built
bank's nominal capacitance at k = 1 unless you give another.

### Quantization

Every resistor is a string of n series by p parallel unit resistors, with
p at most 4. The unit is 8025 Ohm, and at a 5 pF base capacitance the
biquads' resistors are 0.7 to 4 units, where n/p is far too coarse for the
0.5% that each R_k C_i must meet. kearc therefore works in four ways.

| Resistor | How it is made exact |
|---|---|
| local resistor (rf, rq) | one string, or two strings in parallel when one is more than 0.2% off |
| biquad loop pair (rint, rloop) | the pair whose product comes nearest, one of them two strings in parallel if needed, with the lossy node's scale splitting the error |
| input of a later section (rin) | one string, exact through the scale of the node that drives it, within 10% of the equal peak |
| the filter's input resistor | one string or two in parallel, and it sets the passband gain |

The fixed part of a bank is never moved to trim a product. An integrator
whose fixed part differed by d units from the others would hold a share of
the capacitance that changes with the code, by about d (1/77 - 1/126), or
0.5% a unit, between code 0 and the nominal code, and that error would
return at every corner where the code moves. A second string costs only
area for a local resistor, which has no leg, and one more leg elsewhere.

`bin/kearc values specs/lpf5.tcl` gives a worst R_k C_i of +0.149% (fos_rf),
a passband gain of +0.011 dB and a quantized -3 dB frequency of 5.1651 MHz
against 5.1691 MHz, with 694 resistor units and 488 leg units over both
halves, legs at both ends. `bin/kearc values specs/lpf3.tcl` gives -0.160% (bq1_rq), 0.000 dB
and 2.3347 MHz against 2.3350 MHz. The command stops when any product
other than the gain-setting one is more than 0.5% off.

### Level shift

The op-amp inputs sit at vicm, below the 0.9 V output common mode. Each
summing node has a resistor to VSS of conductance G (vocm - vicm) / vicm,
where G is the sum of every resistor on that node, since all of them come
from nets at vocm. The table gives each node's resulting level and the DC
current of the pair. At vicm = 0.55 V the five pairs of lpf5 draw 789 uA.

### Injection legs

The legs follow each op-amp's output-current equation. An output carries
the current of each input resistor of its integrator through the
capacitor, and the current of each resistor it drives into another virtual
ground. Its local resistor's current returns through the capacitor, so it
needs no leg. Each input resistor gets one leg a half, gated by the net that
drives the resistor and serving the output whose capacitor joins the
resistor's summing node. With `legs=both` each resistor between op-amps
also gets a leg at its driving end, gated by the opposite half of the
driving output. A string of n by p units gets a leg of the same n and p,
and a resistor of two strings gets two legs.

## Checks

| Check | What it compares |
|---|---|
| tests/check_poles.py | poles, sections and the -3 dB frequency against scipy.signal.cheby1 and freqs for lpf5, lpf3 and the cases in tests/cases/poles.txt |
| tests/check_values.py | the spice view with ideal op-amps in ngspice against scipy's ideal response, 0.1 dB to the bandedge and 0.5% at it, the summing-node levels, and each op-amp's leg currents against its output-current equation |
| tests/cheby.test | bad input of poles, sections and values, and the ordering of sections |
| tests/values.test | the quantizer, the limit gate and the bad input of values |
