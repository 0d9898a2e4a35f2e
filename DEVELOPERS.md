# Working on kearc

This page is for you if you change kearc. It gives the rules that every
change keeps and the way the code and documents are written. The README is
the user guide.

## Rules

- The plan and its review are the project's design documents. The
  specification is locked in signoff/lpf5.limits.toml and
  signoff/lpf3.limits.toml, and no file of the project changes them.
- You draw your own circuits. No kit macro or standard cell is copied, only
  processes under $PDK_ROOT are used, and no ideal element stays in a
  signed-off block. Sources are SPICE, ngspice control scripts, Magic Tcl and
  Makefiles. Commit sources, small views, datasheets and short reports, never
  GDS, waveforms or extraction output.
- `signoff` is the project's sign-off and is used as it is. Where it is wrong
  or can't serve the design, the item stays open in a pending row whose
  reason starts with 'tool:', the smallest own check stands in, and the work
  goes on. It is never edited, and never worked round by weakening the design.
- signoff/pending is the one list of what is not met. It holds every row,
  cell, check and fault of the specification that is not built yet. Its
  locked copy allows dropping or narrowing rows and adding only 'tool:' rows.
- No gate and no limit of the specification is eased, and a design is never
  made weaker so that a fault gets caught.
- Every ngspice run has its own folder, one thread (`set num_threads=1`) and
  a fixed seed. Limits are by count, never by seconds.
- A check or measurement of the project is product code, with short tests: a
  case just past each limit, unequal values in both orders wherever it picks
  a worst, least or greatest, and a missing or garbled input, which must fail.
- Each kind of reported figure that signoff does not re-simulate is compared
  once with a hand calculation or a second simulation, tightly enough to
  catch a factor of 2 or a swapped sense.
- A check that can't run fails. A missing tool, file or report section, an
  unparsed line, a crash or an undecided result is never a pass or a zero.
- A planted bug is a patch in tests/faults/ that a test applies to a copy.
  Its first lines say it is a deliberate test bug.
- A test case that fails stays in, listed in tests/misses with its reason,
  and is never swapped for one that passes.
- Put no m= on a subcircuit of your own, since ngspice can silently drop it.
  Repeat the instance instead.
- Name no process or kit that isn't on this machine, in tests either. A test
  of a wrong kit name uses the made-up name nokit.
- Test inputs that the project writes go in tests/cases/, files taken from
  elsewhere in tests/fixtures/.
- Write plainly what was run and what wasn't. Cite documents by title and
  section. A figure in the docs names the run that made it. Generated files
  say in their first line which generator wrote them.

## Style

Code and documents read as if a chip team wrote them for its members. Most
code needs no comment. Most comments are bare labels of two to five words
naming the step below, and the rest explain only what an experienced engineer
would not expect, in a plain sentence or two. A source file begins with a
short title, steps are separated by blank lines, and new names use whole
words. Tests and scripts report their progress as they run. Documents are
brief user guides in complete sentences that address the reader as "you",
begin with the design, and put ports and results in tables.

## Framework

- bin/kearc loads the package from tcl/kearc/. The package loads in tclsh
  and inside Magic, so Magic-only commands live in procs that only Magic
  calls.
- Parameters are key=value words. kearc::params::check validates them
  against a schema and names the parameter in every error.
- A generator has a schematic writer (plain Tcl, returns SPICE text) and a
  layout proc (runs inside Magic and saves NAME.mag). kearc::cli::generate
  runs both in a fresh folder under build/run/ and moves the results to
  build/mag/ and build/spice/ only when both succeeded.
- tcl/kearc/tracks.tcl lists the size and ports of every leaf cell.
- Inside namespace kearc::layout, call Tcl's string command as `::string`,
  since kearc::layout::string is the string generator.
- Check a cell while you work with a private configuration under build/dev/
  and `signoff run build/dev/NAME.toml --only drc,lvs,pex -v`, so that your
  logs land in build/signoff/NAME/.
