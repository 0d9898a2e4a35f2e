# Pad probe

This case shows where the extra capacitance between the plates of the MiM
unit comes from in Magic's sky130A extraction, which `signoff extract` uses.
It holds five small cells, their schematics and a private signoff
configuration that lists only them.

## Cells

Every cell has the unit's 5.24 um square metal3 plate, labelled BOT. The
metal4 pad, labelled TOP, sits in the middle. In the cells with a capm, the
capm stays 4.4 um square and the pad overhangs its contact by 5 nm on every
side, as the generator draws it.

| Cell | Metal4 pad (um) | Capm | Schematic |
|---|---|---|---|
| probe_pad_4p0 | 4.01 | 4.4 um square | one cap_mim_m3_1, w = l = 4.4 |
| probe_pad_3p0 | 3.01 | 4.4 um square | one cap_mim_m3_1, w = l = 4.4 |
| probe_pad_2p0 | 2.01 | 4.4 um square | one cap_mim_m3_1, w = l = 4.4 |
| probe_pad_1p0 | 1.01 | 4.4 um square | one cap_mim_m3_1, w = l = 4.4 |
| probe_pad_plain | 4.01 | none | no element |

probe_pad_4p0 is a copy of kearc_cap_unit under the probe's name. The other
cells are drawn by draw.tcl, which also makes the copy. The .mag files can't
carry a generator line, since Magic's format fixes their first line, so this
page names draw.tcl as their source. To redraw them, run this from the
project's root.

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc tests/cases/pad_probe/draw.tcl

All five cells pass `signoff run tests/cases/pad_probe/pad_probe.toml --only drc`.

## Extracting the probe

You extract the probe with this command, run from the project's root.

    signoff extract tests/cases/pad_probe/pad_probe.toml probe_pad_4p0 probe_pad_3p0 probe_pad_2p0 probe_pad_1p0 probe_pad_plain

It writes build/extracted/CELL.spice for each cell and changes no tracked
file. In each netlist, the only capacitor between BOT and TOP besides the MiM
device is one Cw line, which is the extra in the table below.

## Results

The hand terms use the kit's Magic technology file. The area term is the pad
area times 84.03 aF/um2 and the edge term is the pad perimeter times
70.52 aF/um, both for metal4 over metal3. The extracted figures come from the
command above.

| Cell | Area term (fF) | Edge term (fF) | Sum (fF) | Extracted extra (fF) | Extracted against sum |
|---|---|---|---|---|---|
| probe_pad_4p0 | 1.351 | 1.131 | 2.482 | 1.929 | -22.3 % |
| probe_pad_3p0 | 0.761 | 0.849 | 1.610 | 1.345 | -16.5 % |
| probe_pad_2p0 | 0.339 | 0.567 | 0.906 | 0.779 | -14.1 % |
| probe_pad_1p0 | 0.086 | 0.285 | 0.371 | 0.321 | -13.4 % |
| probe_pad_plain | 1.351 | 1.131 | 2.482 | 1.929 | -22.3 % |

The plain pad extracts to the same 1.92865 fF as the unit, to the last
digit, so the capm changes nothing in Magic's figure. The kit's technology
file puts the capm planes after every metal in its plane order, so the capm
never counts as lying between metal4 and metal3.

The simple sum reads 13 % to 22 % high. The area term enters in full, but
Magic counts only part of the edge term. It spreads each edge's fringe over
the metal3 beyond the edge and counts the share (2/pi) atan(1.68 d) of it,
where d in um is how far the metal3 reaches past the pad edge and 1.68 per um
is 0.02 times 84.03. That share is 0.51 for the unit, whose plate reaches
0.615 um past the pad, and 0.83 for the 1.0 um pad. The area term plus the
edge term times this share gives all five figures to within 0.01 aF. The share
comes from Magic's extract/ExtCouple.c and the factor 0.02 from its
extract/ExtTech.c, read in a stored copy of Magic's source whose version may
differ from the installed 8.3.629. The agreement above is what confirms them
for this installation.

## Reading the unit's extra

In silicon the capm lies between the pad and the metal3 plate over the whole
pad, and the contact ties the capm to the pad. The metal3 under the pad
therefore sees only TOP's own plate, and the 1.351 fF area term is spurious.
The pad edge sits 0.195 um inside the capm edge, and the share of the fringe
that Magic lands on metal3 within that strip, 0.20 of the edge term or
0.228 fF, is screened by the capm too. Of the unit's 1.929 fF, 1.579 fF is
thus certainly spurious.

The other 0.349 fF lands on metal3 beyond the capm edge. There the capm's own
edge fringe reaches the plate as well, and the kit's model of cap_mim_m3_1
counts that with its perimeter term (0.19 fF/um at tt). Whether a part of the
pad's fringe adds to it in silicon can't be told from this probe.

## The plain pad and LVS

probe_pad_plain has no device, so its schematic is an empty subcircuit. The
lvs check of signoff accepts neither that nor an ideal capacitor. Run with
`--only lvs`, it fails probe_pad_plain with "the schematic holds no device",
and with a capacitor C1 between TOP and BOT it fails with "the schematic
holds ideal elements". The other four cells match. `signoff extract` still
writes the plain pad's netlist, so the probe needs nothing more, but a full
`signoff run` of this configuration fails lvs on probe_pad_plain.
