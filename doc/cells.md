# Leaf cells

The leaf cells are drawn in Magic with devices from Magic's sky130 generators, flattened into the cell. kearc's generators tile them into the larger blocks.

## Unit resistor

kearc_res_unit holds one sky130_fd_pr__res_xhigh_po_1p41, 1.41 um wide and 5.4 um long. Every filter resistor is a string of these units, so the ratios between resistors follow the unit count and hold whatever the sheet resistance does.

| Port | Layer | Box (um) | Use |
|---|---|---|---|
| A | met1 | 0.29 0.805 1.6 2.91 | bottom end of the resistor |
| B | met1 | 0.29 8.2 1.6 10.305 | top end of the resistor |
| VSS | met1 | 0 0.095 1.89 0.325, and the same rail at the top | substrate taps, which are also the resistor's body terminal |

The cell is 1.89 um wide and 11.11 um tall (21.0 um2). It is symmetric top to bottom, so you can turn a unit upside down in place. You tile units side by side at a pitch of 1.89 um with no space between them. The VSS rails then join into one rail along each edge of the row, and neighbouring resistors sit at the 0.48 um spacing that the generator itself uses between fingers. Each unit ties the substrate in its own two tap strips, which stop 0.135 um short of the sides so that the taps of neighbours keep their 0.27 um spacing. A full guard ring with shared side bars would have set the pitch to 2.54 um, a third more area.

### Why 1.41 um by 5.4 um

The figures below come from the kit's models at 27 C, with both ends of the resistor at 0.9 V, the filter's common mode. Each deck prints its figures as name = value lines, and you can run it from any folder with `ngspice -b`.

| Figure | Value | Run (deck, library) |
|---|---|---|
| Resistance at tt | 8.02 kOhm | benches/res_unit_tt.spice, tt |
| Resistance at ll | 6.82 kOhm | benches/res_unit_ll.spice, ll |
| Resistance at hh | 9.22 kOhm | benches/res_unit_hh.spice, hh |
| Share of the two heads | 1.70% (1.75% at ll, 1.66% at hh) | the same three decks |
| Mismatch sigma of one unit | 1.69% | benches/res_unit_mismatch.spice, tt_mm, seed 20251221, 1000 units |
| A 0.5 um device, value and head share | 787 Ohm, 17.3% | benches/res_unit_tt.spice, tt |

**Value.** The filter resistors at a 5 pF base capacitance run from about 6 kOhm to 40 kOhm, and a string has at most 4 chains in parallel. At 8.02 kOhm the largest resistor takes 5 units in series, and the smallest is reached as 3 in series by 4 in parallel (6.02 kOhm). A string worth n/p units holds n times p units, so resistors below the unit value grow expensive and the unit should not sit far above the smallest resistor. A shorter unit adds units to every larger resistor, and each unit instance costs ngspice start time in the extracted filter.

**Matching.** The kit gives the body a mismatch of 4.64% / sqrt(w l), which is 1.68% for this unit, and the Monte Carlo run reads 1.69% over 1000 units. A string of N units has 1.69% / sqrt(N), so a 5 by 2 string has 0.53%.

**Heads.** The two heads make up 1.7% of the unit. They have their own temperature coefficient (tc1 of -0.43e-3/K against -2.47e-3/K for the body at 2000 Ohm/sq) and their own corner spread (12.5% against 15%), so the unit does not scale exactly with the sheet resistance. Since every resistor uses the same unit, the head share is the same in every string and drops out of all ratios. At the generator's minimum length of 0.5 um the heads would be 17% of the value, so you should not shorten the unit to trim a resistor. Change the unit count instead.

The kit's ngspice model gives the body no temperature coefficient, so these values hold at every simulated temperature.

## Resistor string

`bin/kearc string n=N p=P` builds a string of P parallel chains, each of N units in series, between A and B. The units stand in one row, chain after chain, and every second unit of a chain is turned upside down, so neighbours join on short met1 straps at alternate ends. A and B run along the whole row on met2 tracks, with a via at each chain's first and last unit. A lies over the bottom pads. B lies over the top pads when N is odd and over the bottom pads, above A, when N is even. VSS is the met1 rail along the bottom and top edges.

| Port | Layer | Use |
|---|---|---|
| A | met2 | first end of every chain |
| B | met2 | last end of every chain |
| VSS | met1 | substrate taps and resistor bodies |

The string is 1.89 N P um wide and 11.11 um tall. In signoff's lvs and pex, kearc_string_5x2 measures 18.9 um by 11.11 um (210 um2), holds 10 units and has 19.0 fF of wiring capacitance in all.
