<!-- Written by benches/bank_measure.tcl, which rewrites it on every run. -->
# Start time of the extracted bank

Every ngspice run of the filter begins by reading the kit's models and expanding each device of the extracted netlist, before any analysis. This page gives the wall-clock time of one such start (parse and operating point) for the bank kearc_bank_k1, how it grows with the number of devices, and what that means for the time CI spends on ngspice. The times are readings on this machine, taken while other jobs may have shared it. They are not limits.

## How the figures were made

Every figure on this page comes from one run of

    tclsh benches/bank_measure.tcl build/extracted/kearc_bank_k1.spice

on the netlist `build/extracted/kearc_bank_k1.spice`. It holds 402 device lines: 249 kit devices and 153 other elements such as parasitic capacitors. Each deck includes the kit's combined models at tt, holds 1, 2 or 4 copies of the bank with DC sources on every port (code 85), runs `op` with one thread and quits. A deck with the models alone shows the fixed cost of reading them. Each deck is timed 3 times, interleaved with the others, and the table gives the median. The machine has 8 cores.

## Start times

| Deck | Device lines | Median (s) | Readings (s) |
|---|---|---|---|
| kit models only | 0 | 5.38 | 5.19, 6.13, 5.38 |
| 1 bank | 402 | 6.13 | 6.87, 6.13, 6.02 |
| 2 banks | 804 | 5.93 | 8.21, 5.93, 5.21 |
| 4 banks | 1608 | 6.77 | 7.57, 6.24, 6.77 |

A power law t = a N^b, fitted in log-log to the bank decks with N the device lines, gives a = 3.887 s and b = 0.071. Most of each start is the fixed cost of reading the models, which flattens that law, so the same fit is also made to the time above the models-only deck: t = 5.38 s + 0.04336 s N^0.442. These readings do not resolve the growth. The largest deck's median differs from the models-only deck by +1.39 s, while the readings of one deck spread over up to 3.00 s, so the exponents are mostly noise. Of the bank's 249 kit devices, 226 are MiM units, which expand to one capacitor each, so these decks do not measure the cost of the transistors and resistors that make up most of the rest of the filter.

## Whole filter

The filter holds 10 banks (five integrators, two halves, k = 1 each). The rest of it is not drawn yet, so its kit devices are estimated from the planned circuit and scaled by the bank's ratio of device lines to kit devices (1.61) to allow for its parasitic elements.

| Part | Kit devices | Basis |
|---|---|---|
| 10 banks | 2490 | measured, 402 device lines each |
| op-amps | 500 | estimated, five folded-cascode op-amps of about 24 transistors each with the common-mode amplifier and bias, drawn as about 100 gate fingers each |
| common-mode sensing strings | 160 | estimated, two strings per op-amp, each at least 20 times the smallest load resistor of about 6 kOhm, so about 16 units |
| signal resistor strings | 200 | estimated, ten strings per half (two in the first-order section, four in each biquad) of 0.8 to 4.3 unit values with up to four in parallel, about 10 units each |
| level-shift strings | 100 | estimated, one string from each of the ten virtual-ground nodes to VSS, about 10 units each |
| legs | 160 | estimated, seven legs per half on the integrators' input resistors, each about 10 triode units and one cascode |
| bias, replica, monitor and code drivers | 130 | estimated, constant-gm bias and its resistor, two replica legs, the monitor leg and string, seven code inverters |

That makes about 6038 device lines, 4020 in the banks and 2018 in the rest. One start of the whole filter would take 7.2 s by the first law and 7.4 s by the second, against 6.77 s for the slowest deck measured. This page takes the largest of them, leaving out any law that falls with size, so 7.4 s as a rough figure.

## CI budget

Sign-off of the extracted filter in CI is expected to make about 120 ngspice starts. At 7.4 s each, shared over 8 cores, the starts take about 1.9 minutes of the 60 minutes that CI may run, before any analysis.
