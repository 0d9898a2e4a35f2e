# Capacitor bank

Each integrating capacitor of the filter is a 7-bit bank of MiM capacitors between the virtual ground VG and the op-amp output OUT. Its capacitance is C = k (n_fix + code) C_u, where C_u is one unit, code runs from 0 to 127 and CODE6 is the MSB. Bit j switches k 2^j units. The fixed part holds k n_fix units, built as floor(n_fix/4) four-unit capacitors and (n_fix mod 4) units, each times k.

An on bit ties the free plates X_j of its units to VG through an nfet. An off bit ties them to OUT through a CMOS switch, so both plates of an off unit sit at OUT and the unit carries no current.

The VG nfet is 1.0 um wide per unit, since its resistance times C_u sets the integrator's phase error. The CMOS switch is one minimum pair (W = 0.42 um, L = 0.15 um) for every bit. An off plate X_j follows OUT through C_u itself, which is some 20 times the capacitance at X_j, so the switch only has to hold the plate's DC level. The load that an off unit hangs on OUT is the capacitance from X_j to everything but OUT, whatever the switch's resistance, and a wider pair would only add its junctions to it.

## Leaf cells

| Cell | Size (um) | Content | Ports |
|---|---|---|---|
| kearc_cap_unit | 5.24 by 5.24 | one cap_mim_m3_1, 4.4 um square, capm centred | TOP (met4 plate), BOT (met3, fills the cell) |
| kearc_cap_fixed | 10.48 by 10.48 | one cap_mim_m3_1, 8.95 um square, four unit values | TOP (met4 plate), BOT (met3, fills the cell) |
| kearc_cap_switched | 14.45 by 5.24 | one unit with its three switches and taps | VG OUT B BN VDD VSS |

The unit pitch of 5.24 um is the 4.4 um capm plus the 0.84 um capm spacing. The met3 bottom plate reaches every edge, so abutted units form one met3 plane, which is OUT. The fixed capacitor takes exactly two by two unit pitches, so it drops into the same grid. Both capacitor cells come from Magic's generator with its bottom-plate contact removed.

In kearc_cap_switched the unit's plate X goes to VG through an nfet_01v8 of W = 1.0 um (gate B) and to OUT through an nfet_01v8 of W = 0.42 um (gate BN) and a pfet_01v8 of W = 0.42 um (gate B), all with L = 0.15 um. The nfet bodies are on VSS and the pfet's nwell is on VDD, with a tap for each inside the cell.

## Building a bank

    bin/kearc bank specs/lpf5.tcl k=1 name=kearc_bank_k1

This writes build/spice/kearc_bank_k1.spice and build/mag/kearc_bank_k1.mag. Without a specification, give n_fix yourself, for example `bin/kearc bank k=1 n_fix=74`.

The schematic is written from the parameters through the same plan as the layout, never read from the layout. It keeps one device per switch and bit. It leaves out the dummies, since LVS drops capacitors whose plates are shorted, in both netlists.

## Floorplan

The array has 18 inner rows inside a ring of dummy units. The switched part is 8k units wide, and strips of fixed capacitors, two unit pitches wide, stand to its right. The switch column, its buses and one trunk per bit stand to its left.

| Inner rows, bottom to top | Content |
|---|---|
| 1 | bit 2, then dummies |
| 2 to 5 | bit 6 |
| 6 and 7 | bit 5 |
| 8 | bit 4 |
| 9 | bit 0, bit 1, then dummies |
| 10 | bit 3 |
| 11 | bit 4 |
| 12 and 13 | bit 5 |
| 14 to 17 | bit 6 |
| 18 | dummies, then the fixed remainder units next to the strips |

Bits 4 to 6 mirror about the middle of the array, so a linear gradient shifts every bit by the same share. Neighbouring rows of one bit face each other with the same net and share one exit. Dummies tie their top plate to the plane with a via beside them.

Wiring runs on fixed tracks. Metal4 bridges join the plates of a row, and a metal4 exit leaves each group of rows through the gap between the dummies of the left column. Each exit lands on its bit's metal3 trunk beside the array, and the trunk reaches the bit's switch tile on metal2. The fixed strips reach the VG bus through the gap above the top row. Metal5 is not used, so it stays free for wires over the bank.

The metal3 plane stays solid under the bridges and exits. An opening there would bring two bottom plates closer than the 1.2 um of rule capm.2b and leave metal3 edges within the 1.34 um that Magic's capm.11 keeps around a capm, and a probe array with 0.56 um by 0.9 um openings under its bridges failed both. In Magic's extraction a bridge adds about 0.17 fF between its bit and OUT, and an exit through the dummy column about 1.4 fF.

Each bit's three switches form one tile of the switch column. A VG switch is one finger up to 32 um wide. Where the column would not fit the array height, the tile that gains the most height for the fewest added fingers is split further. For k = 1 this splits the bit-5 VG switch into two 16 um fingers, and the bit-6 VG switch has two 32 um fingers. The minimum CMOS pair sits at the bottom of its tile, next to the node and OUT lines, so that its source and drain columns stay short, and its gates rise on metal1 to the gate lines at the top of the tile.

## Ports

| Port | Layer | Use |
|---|---|---|
| VG | met3 | virtual ground, the fixed part's top plates and the on units |
| OUT | met3 | op-amp output, the bottom plane and the off units |
| B0 to B6 | met2, left edge | code bits, high turns a bit on |
| BN0 to BN6 | met2, left edge | complements of the code bits |
| VDD, VSS | met1, top of the switch column | nwell and substrate taps |

The switch nodes X0 to X6 are labelled on their trunks.

## kearc_bank_k1

These figures are for k = 1 and n_fix = 74.

| Figure | Value |
|---|---|
| Size | 96.22 um by 104.80 um, 10084 um2 |
| Array | 14 by 20 unit pitches, 73.36 um wide |
| MiM capacitors | 226 in the extracted netlist: 127 switched units, 18 fixed, 2 remainder units and 79 dummies |
| Transistors | 16 nfet_01v8 fingers (9 VG, 7 OUT) and 7 pfet_01v8 |
| LVS | 168 devices after parallel fingers are merged and dummies dropped |
| Extracted wiring capacitance | 795 fF |

The figures below come from the netlist of `signoff extract signoff/lpf5.toml kearc_bank_k1`, read at 1 MHz with the AC deck of the bank measurement. The capacitance between VG and OUT runs from 3265 fF at code 0 to 8823 fF at code 127, which is 43.76 fF per code. A unit extracts on its own as its 41.41 fF device plus 1.93 fF between its plates (see Limits). Against that 43.34 fF the bank reads 1.3 % to 2.0 % high, and against the kit's 41.41 fF it reads 6.0 % to 6.8 % high. Every code step is positive. The smallest is 28.8 fF, from code 95 to 96, and the largest 46.7 fF, from code 0 to 1.

| Bit | Units | Weight per unit (fF) | Against the extracted unit | Load of an off unit, share of C_u |
|---|---|---|---|---|
| 0 | 1 | 46.69 | +7.7 % | 8.3 % |
| 1 | 2 | 45.79 | +5.7 % | 5.4 % |
| 2 | 4 | 44.54 | +2.8 % | 3.8 % |
| 3 | 8 | 44.30 | +2.2 % | 2.8 % |
| 4 | 16 | 44.31 | +2.3 % | 2.6 % |
| 5 | 32 | 43.99 | +1.5 % | 2.2 % |
| 6 | 64 | 43.82 | +1.1 % | 2.0 % |

A bit's weight is C(2^j) minus C(0), over its units. Its load is what OUT sees beyond code 127 when only that bit is off, over its units. The exit, trunk and switch lines are shared by all units of a bit, so they weigh most on bits 0 and 1. The bank measurement takes the load over codes 0, 1, 63 and 64 and finds at most 2.7 %.

With the minimum pair the off bits set the bank's time constant at low codes. Near the output's middle level the pair conducts weakly, about 31 kOhm at 0.9 V at tt against 3.6 kOhm at 0.5 V and 15 kOhm at 1.3 V, so an off plate follows OUT mostly through C_u and the current of its coupling to VG lags a little. The bank's time constant, the real over the imaginary part of its admittance divided by omega, is 9.4 ps at code 0 and 49.3 ps at code 127, and 127 stays the worst code. Referred to the on units, as the bank measurement does, code 1 reads 881 ps at 1 MHz and 330 ps at 5 MHz. That lowers the reading by 0.003 % at 1 MHz.

## Limits

The array keeps 18 inner rows for every k, so it grows in width with k: 161 um for k = 2 and 226 um for k = 3.

Magic's sky130A extraction, which signoff uses, couples the metal4 pad of a MiM capacitor to its metal3 bottom plate as plain metal4 over metal3, although the capm lies between them and screens them in silicon. To see this, four copies of the unit were drawn with the capm kept at 4.4 um square and the pad cut to a smaller square, each as its own cell in a private signoff configuration:

    box values 0 0 1048 1048 ; paint metal3
    box values 84 84 964 964 ; paint mimcap
    box values 324 324 724 724 ; paint mimcapcontact    # a 2.0 um pad
    box values 323 323 725 725 ; paint metal4

and extracted with `signoff extract CONFIG probe_pad_4p0 probe_pad_3p0 probe_pad_2p0 probe_pad_1p0`, with box values in Magic's 5 nm units.

| Pad (um) | Beyond the MiM device, TOP to BOT (fF) |
|---|---|
| 4.0, as the generator draws it | 1.93 |
| 3.0 | 1.35 |
| 2.0 | 0.78 |
| 1.0 | 0.32 |

The extra grows with the pad's area and edge, as it would for a plain metal4 plate over metal3, and the 4.0 um pad gives the same 1.93 fF as kearc_cap_unit from `signoff extract signoff/lpf5.toml kearc_cap_unit`. In the array the plane reaches past each cell, and an inner unit gets 2.16 fF. This is most of the 6 % to 7 % that the bank reads above the kit value. The pad stays as the generator draws it. The test bank-fault-extraction extracts kearc_cap_unit and passes while the extra stays above 1.0 fF, so it tells you when the fault is gone.
