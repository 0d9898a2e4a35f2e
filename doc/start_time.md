<!-- Written by benches/bank_measure.tcl, which rewrites it on every run. -->
# Start time of ngspice on the extracted filter

Every ngspice run of the filter begins by reading the kit's models and expanding each device of the extracted netlist, before any analysis. This page gives the wall-clock time of one such start (parse and operating point) for decks of the extracted bank, switched unit and unit resistor, how it grows with each kind of kit device, and what that means for the time CI spends on ngspice. The times are readings on this machine, taken while other jobs may have shared it. They are not limits.

## How the figures were made

Every figure on this page comes from one run of

    tclsh benches/bank_measure.tcl build/extracted/kearc_bank_k1.spice page=doc/start_time.md

on the extracted netlists in the table below. Each deck includes the kit's combined models at tt, holds copies of one cell with DC sources on its ports, runs `op` with one thread and quits. The banks sit in parallel at code 85, the switched units in parallel with their switch on, and the resistor units in series strings of 10 between 1.0 V and 0.8 V. A deck with the models alone shows the fixed cost of reading them. Each deck is timed 3 times, interleaved with the others, and the tables give the median. The machine has 8 cores.

| Cell | Netlist | Kit devices | Other elements | Fitted in |
|---|---|---|---|---|
| kearc_cap_switched | `build/extracted/kearc_cap_switched.spice` | 4 (3 transistors, 1 MiM unit) | 20 | transistors |
| kearc_res_unit | `build/extracted/kearc_res_unit.spice` | 1 (1 resistor unit) | 3 | resistor units |
| kearc_bank_k1 | `build/extracted/kearc_bank_k1.spice` | 249 (23 transistors, 226 MiM units) | 153 | MiM units |

## Start times

| Deck | Fitted devices | Device lines | Median (s) | Added (s) | Readings (s) |
|---|---|---|---|---|---|
| kit models only | none | 0 | 6.93 |  | 7.38, 5.56, 6.93 |
| 100 switched units | 300 transistors | 2400 | 7.49 | +0.56 | 7.54, 6.58, 7.49 |
| 400 switched units | 1200 transistors | 9600 | 14.51 | +7.57 | 14.51, 11.03, 14.64 |
| 1000 resistor units | 1000 resistor units | 4000 | 7.95 | +1.02 | 8.17, 5.77, 7.95 |
| 4000 resistor units | 4000 resistor units | 16000 | 13.84 | +6.90 | 13.84, 9.77, 15.08 |
| 1 bank | 226 MiM units | 402 | 6.12 | -0.81 | 6.12, 5.91, 7.65 |
| 2 banks | 452 MiM units | 804 | 7.39 | +0.46 | 7.65, 6.93, 7.39 |
| 4 banks | 904 MiM units | 1608 | 7.60 | +0.67 | 7.08, 7.60, 8.25 |

## Laws

Each kind's added time, the median above the models-only deck, is fitted in log-log as t = a N^b, with N the deck's count of that kind of kit device. The decks carry other devices besides, each switched unit 1 MiM unit and each bank 23 transistors. They are timed with the kind that their deck is fitted in, and the whole filter counts them again in their own kind, which errs on the slow side.

| Kind | Decks | a (s) | b | Largest deck added (s) | Spread (s) | Growth |
|---|---|---|---|---|---|---|
| transistors | 100 and 400 switched units | 1.233e-05 | 1.880 | +7.57 | 3.62 | resolved |
| resistor units | 1000 and 4000 resistor units | 7.348e-05 | 1.381 | +6.90 | 5.31 | resolved |
| MiM units | 1, 2 and 4 banks | 0.01736 | 0.536 | +0.67 | 1.82 | not resolved |

## Whole filter

The filter holds 10 banks (five integrators, two halves, k = 1 each). The rest of it is not drawn yet, so its kit devices are estimated by kind from the planned circuit. The counts are of kit devices only. Each deck times its cell's parasitic elements with it (20 per switched unit, 3 per resistor unit and 153 per bank), so the estimate assumes that the rest of the filter carries about as many per device.

| Part | Transistors | Resistor units | MiM units | Basis |
|---|---|---|---|---|
| 10 banks | 230 | 0 | 2260 | measured, 249 kit devices each |
| op-amps | 500 | 0 | 0 | estimated, five folded-cascode op-amps of about 24 transistors each with the common-mode amplifier and bias, drawn as about 100 gate fingers each |
| common-mode sensing strings | 0 | 160 | 0 | estimated, two strings per op-amp, each at least 20 times the smallest load resistor of about 6 kOhm, so about 16 units |
| signal resistor strings | 0 | 200 | 0 | estimated, ten strings per half (two in the first-order section, four in each biquad) of 0.8 to 4.3 unit values with up to four in parallel, about 10 units each |
| level-shift strings | 0 | 100 | 0 | estimated, one string from each of the ten virtual-ground nodes to VSS, about 10 units each |
| legs | 280 | 0 | 0 | estimated, seven legs per half on the integrators' input resistors, each about 10 triode units with a cascode over every triode unit, so that a leg of series units tracks its resistor |
| bias, replica, monitor and code drivers | 100 | 30 | 0 | estimated, about 100 transistors in the constant-gm bias with its start-up, two replica legs, the two replica loop amplifiers, the monitor leg and seven code inverters, and about 30 resistor units in the bias resistor, the replica's reference string and the monitor string |
| whole filter | 1110 | 490 | 2260 | |

| Kind | Filter count | Added time (s) | From |
|---|---|---|---|
| transistors | 1110 | 6.54 | the law, within the decks |
| resistor units | 490 | 0.38 | the law, below the smallest deck |
| MiM units | 2260 | 1.09 | the law, beyond the largest deck |

One start of the whole filter then takes about 14.9 s, the models alone (6.93 s) and the added time of each kind. The growth of the MiM units is not resolved, so the figure is rough.

How far each kind's figure holds:

- Transistors: resolved, as the largest deck reads +7.57 s above the models alone, more than the 3.62 s over which one deck's readings spread. Two decks fix the law exactly, so its shape is not tested.
- Resistor units: resolved, as the largest deck reads +6.90 s above the models alone, more than the 5.31 s over which one deck's readings spread. Two decks fix the law exactly, so its shape is not tested. The filter's 490 resistor units lie below the smallest deck's 1000.
- MiM units: not resolved. The deck of 226 MiM units was not slower than the models alone, so the law rests on the others. The largest deck reads +0.67 s above the models alone, within the 1.82 s over which one deck's readings spread. Two decks fix the law exactly, so its shape is not tested. The filter's 2260 MiM units lie beyond the largest deck's 904, 2.5 times out.
- Each deck holds one kind of device, so the sum leaves out any cost that grows with the count of all devices together rather than with each kind's own.
- The transistor decks hold nfet_01v8 and pfet_01v8. Another device type, such as the triode legs may use, expands the kit's model of that type, which can cost more or less.

## CI budget

Sign-off of the extracted filter in CI is expected to make about 120 ngspice starts. At 14.9 s each, shared over 8 cores, the starts take about 3.7 minutes of the 60 minutes that CI may run, before any analysis.
