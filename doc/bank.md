# Capacitor bank

Each integrating capacitor of the filter is a 7-bit bank of MiM capacitors between the virtual ground VG and the op-amp output OUT. Its capacitance is C = k (n_fix + code) C_u, where C_u is one unit, code runs from 0 to 127 and CODE6 is the MSB. Bit j switches k 2^j units. The fixed part holds k n_fix units, built as floor(n_fix/4) four-unit capacitors and (n_fix mod 4) units, each times k. For lpf5, `kearc range` gives n_fix = 77.

An on bit ties the free plates X_j of its units to VG through an nfet. An off bit ties them to OUT through a CMOS switch, so both plates of an off unit sit at OUT and the unit carries no current.

The VG nfet is 3.0 um wide per unit, since its resistance in series with C_u leads the integrator's phase. Its fingers come in pairs on one diffusion, with X_j on the shared inner strip and VG on the two outer ones, so an off plate carries half the junction of the switch. The CMOS switch is one minimum pair (W = 0.42 um, L = 0.15 um) for every bit. An off plate X_j follows OUT through C_u itself, so the pair only has to hold the plate's DC level, and a wider pair would only add its junctions to the load on OUT.

## Leaf cells

| Cell | Size (um) | Content | Ports |
|---|---|---|---|
| kearc_cap_unit | 5.24 by 5.24 | one cap_mim_m3_1, 4.4 um square, capm centred | TOP (met4 plate), BOT (met3, fills the cell) |
| kearc_cap_fixed | 10.48 by 10.48 | one cap_mim_m3_1, 8.95 um square, four unit values at tt | TOP (met4 plate), BOT (met3, fills the cell) |
| kearc_cap_switched | 14.45 by 5.24 | one unit with its three switches and taps | VG OUT B BN VDD VSS |

The unit pitch of 5.24 um is the 4.4 um capm plus the 0.84 um capm spacing. The met3 bottom plate reaches every edge, so abutted units form one met3 plane, which is OUT. The fixed capacitor takes exactly two by two unit pitches, so it drops into the same grid. Both capacitor cells come from Magic's generator with its bottom-plate contact removed. The fixed capacitor is 4.09 units at cap low and 3.92 at cap high, since the kit's edge term does not scale with area, and `kearc range` counts it that way.

kearc_cap_switched holds a unit with an nfet_01v8 of W = 1.0 um to VG, and the pair to OUT, all with L = 0.15 um. The bank does not use it, since the bank generator draws its own switch column, and its VG switch is still the earlier 1.0 um.

## Building a bank

    bin/kearc bank specs/lpf5.tcl k=1 name=kearc_bank_k1

This writes build/spice/kearc_bank_k1.spice and build/mag/kearc_bank_k1.mag. Without a specification, give n_fix yourself, for example `bin/kearc bank k=1 n_fix=77`.

The schematic is written from the parameters through the same plan as the layout, never read from the layout. It keeps one device per switch and bit. It leaves out the dummies, since LVS drops capacitors whose plates are shorted, in both netlists.

## Floorplan

The array has 18 inner rows inside a ring of dummy units. The switched part is 8k units wide, and strips of fixed capacitors, two unit pitches wide, stand to its right. For n_fix = 77 the 19 fixed capacitors take three strips. The switch column, its buses and one trunk per bit stand to its left.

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

The metal3 plane stays solid under the bridges and exits. An opening there would bring two bottom plates closer than the 1.2 um of rule capm.2b and leave metal3 edges within the 1.34 um that Magic's capm.11 keeps around a capm.

Each bit's three switches form one tile of the switch column. The VG switch is an even number of fingers of at most 32 um, 0.44 um apart on one diffusion, with their gate pads joined on poly and local interconnect. Where the column would not fit the array height, the tile that gains the most height for the fewest added fingers is split further. For k = 1 the VG switches have 2, 2, 2, 4, 4, 8 and 6 fingers from bit 0 to bit 6. The minimum CMOS pair sits at the bottom of its tile, next to the node and OUT lines, and its gates rise on metal1 to the gate lines at the top of the tile.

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

These figures are for k = 1 and n_fix = 77, from `signoff run` on a private configuration of the bank and `signoff extract signoff/lpf5.toml kearc_bank_k1`.

| Figure | Value |
|---|---|
| Area | 11400 um2, 104.80 um tall |
| Array | 16 by 20 unit pitches |
| MiM capacitors | 263 in the extracted netlist, 127 switched units, 19 fixed, 1 remainder unit and 116 dummies |
| Transistors | 35 nfet_01v8 fingers (28 VG, 7 OUT) and 7 pfet_01v8 |
| LVS | 168 devices after parallel fingers are merged and dummies dropped |
| Extracted wiring capacitance | 871.5 fF |

## Measurements

You measure the extracted bank with

    make measure

which extracts the bank, the lone unit and the fixed capacitor with `signoff extract` and runs

    tclsh benches/bank_measure.tcl build/extracted/kearc_bank_k1.spice

The measurement runs benches/bank_ac.spice and benches/bank_switches.spice at each of the nine corners of signoff/lpf5.limits.toml, in a run folder of its own per corner. The AC deck holds VG at 0.65 V and OUT at 0.9 V, drives OUT, and reads, at each code, the capacitance between VG and OUT and the extra load on OUT at 1 MHz, and the bank's phase Re(Y)/Im(Y) at the specification's bandedge, 5 MHz. The switch deck reads the resistance of the VG switch per unit at 0.65 V and of the off pair at 0.5, 0.9 and 1.3 V. The codes are 0, every bit alone, both codes of every major carry, and every bit off alone (127 - 2^j). With `codes=all` or `codes=5,17,...` the measurement reads more codes besides, prints them and gives the smallest and largest step between neighbouring codes. `k=` and `n_fix=` measure another bank, named kearc_bank_kK.

Each check prints one line, PASS or FAIL, with the worst reading over the nine corners and where it lies.

| Check | Limit | Worst reading |
|---|---|---|
| bank-capacitance-kit-unit, against the kit's fixed part plus k code C_u | 2% | +9.18%, code 1 at ff_rc_low_hot, a listed miss |
| bank-capacitance-credited, with the pads' area term added to each MiM device | 2% | +4.72%, code 2 at ff_rc_low_hot, a listed miss |
| bank-bit-weight-bitJ, C(2^j) - C(0) against 2^j mean steps | 2% | bit 0 +7.11%, bit 1 +5.07%, listed misses, bits 2 to 6 at most +1.86% |
| bank-monotonic, every major-carry step | rises | smallest step 45.49 fF, from code 31 at ss_rc_high_hot |
| bank-largest-step, step over the capacitance below it | 1.5% | 1.36%, from code 0 at ss_rc_high_hot |
| bank-phase, Re/Im at 5 MHz at every code | 0.95 mrad | 0.81 mrad, code 111 at ss_rc_high_hot |
| bank-phase-against-switch, code 127 against the switch resistance | 20% | +11.5% at ff_rc_low_cold |
| bank-off-load-bitJ, extra load of an off unit of bit j, share of C_u | 5% | every bit fails at ss_rc_low_hot, see below, listed misses |

These readings come from `make measure` on the bank built from this commit.

### Where the limits come from

The phase limit comes from the ripple budget. A series resistance in the integrating capacitor gives every integrator a lead of omega tau, which raises the Q of every section. tests/check_bank_phase.py takes scipy's ideal fifth-order response, puts that lead on every capacitor, tunes the capacitors so that the -3 dB frequency is nominal, as the code search does, and reads the ripple from 10 kHz to 5 MHz. No lead reads 1.000 dB, and 1.55 mrad, the bank's phase at code 127 with the earlier 1.0 um switch at tt, reads 1.078 dB. The ripple row allows 1.3 dB, and the plan's design target of 1.15 dB leaves 0.1 dB to the spread of BQ2's Q and 0.05 dB to quantization. The bank's own phase is not in that target, so it takes 0.05 dB of the 0.15 dB between the target and the limit. A lead of 0.95 mrad reads 1.048 dB, and 1.1 times that reads 1.053 dB, so the limit spends the share and no more. The bank's phase depends on the code, so the model, which puts the worst reading on every integrator, errs on the safe side.

The step limit comes from the quantization check. The code search keeps the highest code whose -3 dB frequency is not below nominal, so the tuning error lies between zero and one step. tests/check_quantization.py shows that any error from 0 to +1.5% keeps the ideal ripple at 1.000 dB and the bandedge at or below 5.075 MHz, which leaves half of the row's 3% to what the code does not trim. It also checks that the largest step that `kearc range` designs, 1.33% at cap high, lies inside 1.5%.

A bit's weight is judged against the bank's own mean step, (C(127) - C(0)) / 127, and not against the kit's unit. The scale against the kit is what the capacitance checks judge, so this check compares the bits with one another, and a dead or doubled bit fails it by far.

The capacitance and load limits of 2% and 5% are the project's.

### Per bit

At tt, a bit's weight per unit and the extra load that one of its off units hangs on OUT read as below. A bit's load is what OUT sees beyond code 127 when only that bit is off, over its units. The last column is the worst corner, ss_rc_low_hot, where C_u is 35.3 fF against 41.4 fF at tt while the wiring and junctions stay the same.

| Bit | Units | Weight per unit (fF) | Against the mean step | Load at tt, share of C_u | Load at ss_rc_low_hot |
|---|---|---|---|---|---|
| 0 | 1 | 46.06 | +6.1% | 10.7% | 12.9% |
| 1 | 2 | 45.30 | +4.4% | 7.7% | 9.3% |
| 2 | 4 | 44.10 | +1.6% | 5.9% | 7.2% |
| 3 | 8 | 43.88 | +1.1% | 4.9% | 6.0% |
| 4 | 16 | 43.97 | +1.3% | 4.6% | 5.7% |
| 5 | 32 | 43.64 | +0.5% | 4.3% | 5.3% |
| 6 | 64 | 43.49 | +0.2% | 4.1% | 5.03% |

The exit, trunk and switch lines of a bit are shared by all its units, so they weigh most on bits 0 and 1. The rest of each share is the junction of the VG switch and the plate's fringe to the substrate. With the earlier 1.0 um switch the loads at tt read 8.3%, 5.4%, 3.8%, 2.8%, 2.6%, 2.2% and 2.0%, and the phase at ss_rc_high_hot read 2.37 mrad, 2.5 times the limit. No switch width tried meets both, as the record of attempts below shows, so the 3.0 um switch keeps the phase inside its ripple share and the loads stand as listed misses.

### Switch resistances and steps

| Corner | VG switch per unit (Ohm) | Off pair at 0.5 V (kOhm) | at 0.9 V | at 1.3 V |
|---|---|---|---|---|
| tt | 571 | 4.07 | 31.2 | 16.3 |
| ss_rc_high_cold | 603 | 4.84 | 495 | 24.6 |
| ss_rc_high_hot | 752 | 6.34 | 49.0 | 19.3 |
| ff_rc_low_cold | 326 | 2.71 | 25.1 | 14.1 |

At ss and -40 C the pair barely conducts at mid-rail. An off plate then follows OUT through C_u alone, and its DC level drifts only by the leakage through 495 kOhm. At 85 C the VG switch is weakest, so ss_rc_high_hot binds the phase. The test switches-against-gds compares the VG switch's resistance with 1/gds of the same device, which reads 7% lower since the kit's diffusion resistance, rsh times nrd plus nrs, sits outside gds.

The steps between neighbouring codes run from 29.85 fF, code 95 to 96, to 46.06 fF, code 0 to 1, at tt, from `tclsh benches/bank_measure.tcl build/extracted/kearc_bank_k1.spice codes=all`. At ss_rc_low_hot they run from 23.90 fF to 39.99 fF. Every step rises.

The wiring at code 0, the measured capacitance less the credited hand value, is printed as wiring_ff_code_0 and reads 134.7 fF at tt.

### Attempts on the VG switch

Each row was built with vg_width set in tcl/kearc/bank.tcl, passed drc, lvs and pex in a private configuration, and was extracted and measured at tt and at ss with high passives with a deck equal to benches/bank_ac.spice. The study ran in a separate clone at n_fix = 74, before the range counted the fixed capacitor's edge term, and its deck is not committed. You repeat a row by setting vg_width and running `make measure`. "Paired" is the shared diffusion of the present layout.

| VG switch per unit | Worst phase at ss, -40 C (mrad) | at ss, 85 C | Load of bits 0 to 6 at tt (%) |
|---|---|---|---|
| 1.0 um | 1.90 | 2.37 | 8.3 5.4 3.8 2.8 2.6 2.2 2.0 |
| 2.0 um | 0.98 | 1.20 | 10.2 7.5 5.5 4.4 4.2 3.9 3.7 |
| 2.5 um | 0.81 | 0.98 | 12.1 9.2 6.6 5.5 5.1 4.8 4.6 |
| 3.0 um | 0.67 | 0.84 | 12.3 9.0 7.3 6.2 6.0 5.6 5.4 |
| 2.0 um, paired | 0.97 | 1.20 | 9.0 6.1 4.4 3.5 3.3 3.0 2.8 |
| 2.5 um, paired | 0.79 | 0.96 | 10.3 7.3 5.1 4.3 3.9 3.7 3.5 |
| 3.0 um, paired | 0.66 | 0.82 | 10.7 7.7 5.9 4.9 4.6 4.3 4.1 |

Bit 0's node carries about 2.7 fF of wiring, 6.6% of C_u, whatever the switch, so bits 0 and 1 need shorter trunks and exits rather than another width.

## Limits

The array keeps 18 inner rows for every k, so it grows in width with k.

The extraction holds capacitance only. The resistance of the vias, the VG trunk and the ties of OUT to the plane adds to the switch's in silicon. A hand estimate from Magic's via and sheet values (3.41 Ohm a via2 or via3 cut, 47 mOhm/sq on metal3 and metal4), put as lumped resistors at the worst places into the extracted netlist of the same study, raised the worst phase at ss, 85 C from 0.82 mrad to 2.84 mrad. That netlist is not committed, and an extraction with resistance (parasitics = "rc") gave 348 kOhm in every switch node, which is not credible, so it was not used. The phase check therefore holds only for the extracted netlist. Via arrays on every line and exit, a wider VG trunk and a direct tie of OUT to the plane come next, and the phase stays part of the bank's pending row until an extraction with resistance confirms it.

Magic's sky130A extraction, which signoff uses, couples the metal4 pad of a MiM capacitor to its metal3 bottom plate as plain metal4 over metal3. The kit's Magic technology lists the capm planes after every metal, so the capm between pad and plate does not screen them. You can see it with the probe in tests/cases/pad_probe/, whose README gives the command and the figures. A plain metal4 pad over metal3, with no capm at all, extracts the same 1.929 fF as the unit, and smaller pads shrink the extra as a pad's area and edge would.

The measurement credits each MiM device with the part that is certainly spurious, the pad's area term. It reads the pad, the metal4 and mimcapcontact rectangles of cells/kearc_cap_unit.mag and cells/kearc_cap_fixed.mag, and multiplies its area by the metal4 over metal3 overlap of the technology's default extraction style, 84.03 aF/um2. That gives 1.351 fF for the unit's 16.08 um2 pad and 6.157 fF for the fixed capacitor's 73.27 um2. It stops if a credit exceeds what the lone cell's extraction adds, 1.929 fF and 7.719 fF. The rest of the unit's extra, 0.578 fF, is edge fringe. Part of it lands inside the capm outline, which the capm screens as well, and part beyond it, where the kit's perimeter term may already count it, so none of it is credited.
