# Working on kearc

Every worker on this repository, helpers included, follows the rules and style below, and plugs into the framework as described.

## Project rules (kearc)
- kearc is a Tcl tool that turns one Chebyshev lowpass specification into a sized, laid-out and extracted fully differential active-RC filter on SKY130 (sky130A). It runs in tclsh and in Magic's Tcl, uses ngspice 45 for every measurement, netgen for LVS and KLayout 0.30 with the sky130A deck. Python with numpy and scipy serves only for independent checks in tests. Judge your work as a circuit designer would: blocks that meet the written specification over corners and mismatch, clean in DRC and LVS, and still working after extraction.
- The plan is /work/shared/architecture.md and its review /work/shared/design-review.md (read-only). The repository is /work/main (git). Do not commit; the lead commits. Never edit anything under /work/shared or /opt.
- Grow by more blocks, benches, corners, sizes and views, not by machinery. You draw your own circuits. No kit macro or standard cell is copied, only processes under $PDK_ROOT are used, and no ideal element stays in a signed-off block. Write as the field does: SPICE, ngspice control scripts, Magic Tcl, Makefiles. Commit-worthy files are sources, small views, datasheets and short reports, never GDS, waveforms or extraction output (build/ is ignored).
- The machine has a tested sign-off command, `signoff` (read `signoff help`, `signoff help drawn`, `signoff help spec`). Nobody here writes, wraps, copies, audits or tests checks that it makes. Where the command itself is wrong or can't serve the design, tell the lead (the item stays open in a pending row whose reason starts with 'tool:'); never edit it, never work round it by weakening the design.
- Don't compile with -march=native. $PYTHON_EXE has the klayout module. Magic: `magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc SCRIPT.tcl`. Magic's device generators: `magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 4.4 l 4.4` returns a cell name you can `getcell` and then `flatten`. ngspice: include $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice with `.lib ... tt` (several times faster than libs.tech/ngspice's).
- One run folder per worker (use your own folder named in your task), one thread per ngspice run (`set num_threads=1` in .spiceinit or the control block), fixed seeds, limits by count, never by seconds. Share the 8 cores with the other workers: at most 2 heavy jobs of yours at once.
- No gate is eased and no limit of the specification is eased. A design is never made weaker so that a fault gets caught.
- Name no process or kit that isn't on this machine, in tests either. A test of a wrong kit name uses the made-up name nokit.
- A check or measurement that the project writes is product code, with short tests: a case just past each limit, unequal values in both orders wherever it picks a worst, least or greatest, and a missing or garbled input, which must fail.
- A check that can't run fails: a missing tool, file or report section, an unparsed line, a crash, a time-out or an undecided result is never a pass, a zero or a silent skip.
- A planted bug is a patch in tests/faults/ that a test applies to a copy, never a switch in the product. Its first lines say it is a deliberate test bug, and its comments claim nothing false.
- A test case that fails stays in, as a listed miss, never swapped for one that passes. A weakness you find by a probe or by reasoning: report it to the lead in your final message.
- Put no m= on a subcircuit of your own, since ngspice can silently drop it. Repeat the instance instead.
- Write plainly what was run and what wasn't. Words like 'reviewed', 'verified' or 'covered by another test' stand only where that was done in full. Files never say that a person did what was done here. Cite documents by title and section, never by file name. Generated files say in their first line which generator wrote them.
- Everything is in English.

## Style
The code and documents should read as if a chip team had written them for its members. Reuse their facts and identifiers, and phrase things afresh. Much of the code can go without comments. Roughly three quarters of the comments are bare labels, two to five words long and without a period, naming the step or group below. Explain only what an experienced engineer would not expect, such as a hazard, a workaround, a timing exception or an unusual value, and do it in a plain sentence or two that gives the action and then the reason. Routine lines need no defence, and a comment does not refer the reader to an issue, the plan or the spec. A source file begins with nothing but a title a few words long, and each small step has a short comment above it that begins with a verb. A file does not begin by summarizing its ports, options, steps or tests. New names use whole words, and steps are separated by blank lines. Tests and scripts report their progress as they run. Documents are brief, in complete and natural sentences, with the usual headings, written as a user guide that addresses the reader as "you". They begin with the design, cover normal operation ahead of special cases, and put ports and results in tables. Avoid stringing facts along with dashes, colons or semicolons. Make up no author, company, date, review or experiment.

## The kearc framework you plug into (written by the lead in /work/main while you work)
- bin/kearc (tclsh) loads the package from tcl/kearc/ (pkgIndex.tcl, kearc.tcl sources every file of the package). The package must load both in tclsh and inside Magic, so guard Magic-only commands: put them in procs that are only called inside Magic.
- Arguments are key=value words after the command (`bin/kearc bank k=1 n_fix=74`, `bin/kearc string n=5 p=2`). The lead's code parses and validates them (errors name the parameter) and hands your procs a Tcl dict of checked parameters, including `name` (the cell name).
- For a generated cell the lead's runner calls, in a fresh run folder: your schematic writer in tclsh (returns SPICE text, written as NAME.spice), then Magic with `package require kearc` and your layout proc, which must build cell NAME in the Magic session and `save` it as NAME.mag in Magic's current directory. The runner then moves NAME.mag to build/mag/ and NAME.spice to build/spice/ only if everything succeeded, so nothing under build/ is half written. Leaf cells live in cells/ (Magic `addpath` to cells/ is done by the runner before your proc runs; you may also call `addpath [file join $::kearc::root cells]` yourself). `$::kearc::root` is the repository root.
- A generated cell may instantiate leaf cells of cells/ as subcells. Any device you make with Magic's generator inside a generated cell must be flattened into it, so that its only subcells are leaf cells from cells/.
- Keep the layout Tcl plain: placement and straight wires on assigned tracks, no general router. Ports of every leaf cell are listed in one table, tcl/kearc/tracks.tcl (a dict per cell: width, height in um and each port's layer and box). Add the entries of your cells there.
- Until the lead's runner is in, you can drive your procs from your own Magic script in your run folder.

## Checking with signoff while you work
Use a private configuration under build/dev/ (ignored by git), e.g. build/dev/YOURNAME.toml:

    kind = "analog"
    kit = "sky130"
    [[corner]]
    name = "tt"
    process = "tt"
    vdd = 1.8
    temp = 27
    [library]
    cells = ["..."]
    layout = "cells/{cell}.mag"
    schematic = "cells/{cell}.spice"
    mag_path = ["cells", "build/mag"]
    [[cell]]            # a generated cell overrides the paths
    name = "..."
    layout = "build/mag/{cell}.mag"
    schematic = "build/spice/{cell}.spice"

and run it from /work/main as `signoff run build/dev/YOURNAME.toml --only drc,lvs,pex -v` (its logs land in build/signoff/YOURNAME/, so two workers never clash). `signoff extract build/dev/YOURNAME.toml CELL` writes build/extracted/CELL.spice. A quick probe of a tresf cell (a generator res_xhigh_po_1p41, flattened) passed drc and pex in 7 s, which shows the loop is fast. Every port must be labelled on metal (met1 or above) in the cell itself, and an analog cell has its wells and substrate tied inside (taps in the cell).
