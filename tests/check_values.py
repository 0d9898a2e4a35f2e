# Behavioural check of kearc values

import os
import re
import shutil
import subprocess
import sys

import numpy as np
from scipy import optimize, signal

from checklib import CheckError, ROOT, expect_failure, kearc, report, results

FOLDER = os.path.join(ROOT, "build", "run", "check_values.%d" % os.getpid())
GAIN = 1e6
START_HZ = 1e4
PER_DECADE = 400
HALF_POWER_DB = 10 * np.log10(2)
ERROR_LINE = re.compile(r"^(error|fatal)|simulation\(s\) aborted|singular matrix|timestep too small|no convergence",
                        re.IGNORECASE)





def read_spec(path):
    values = {}
    for line in open(path):
        fields = line.split()
        if len(fields) == 2:
            values[fields[0]] = fields[1]
    return values["name"], int(values["order"]), float(values["ripple_db"]), float(values["bandedge_hz"]), \
        float(values["vocm"])


def parse_table(text):
    table = {"vicm": {}}
    for line in text.splitlines():
        match = re.match(r"^\s+(nominal|quantized) -3 dB frequency\s+(\S+) Hz$", line)
        if match:
            table[match.group(1)] = float(match.group(2))
        match = re.match(r"^\s+(\w+)_rshift\s+\d+x\d+(?: \|\| \d+x\d+)?\s+\S+\s+(\S+)\s+\S+$", line)
        if match:
            table["vicm"][match.group(1)] = float(match.group(2))
    for key in ("nominal", "quantized"):
        if key not in table:
            raise CheckError("the table has no %s -3 dB frequency" % key)
    if not table["vicm"]:
        raise CheckError("the table has no level-shift rows")
    return table


def summing_nodes(spice):
    nodes = set()
    for line in spice.splitlines():
        for net in line.split()[1:3] if line[:1] in "RC" else []:
            if re.search(r"_x[pn]$", net):
                nodes.add(net)
    if not nodes:
        raise CheckError("the netlist has no summing nodes")
    return sorted(nodes)


# Ideal op-amp, differential gain GAIN and output common mode held at vocm
def deck(name, subcircuit, spice, vocm, bandedge, nodes, instance_options=""):
    stop = 2.5 * bandedge
    probes = " ".join("v(xfilter.%s)" % node for node in nodes)
    return "\n".join([
        "* %s behavioural check, written by tests/check_values.py" % name,
        "",
        spice,
        ".subckt opamp XP XN OP ON",
        "Eplus OP mid XP XN %g" % (GAIN / 2),
        "Eminus mid ON XP XN %g" % (GAIN / 2),
        "Vmid mid 0 dc %g" % vocm,
        ".ends opamp",
        "",
        "Vinp inp 0 dc %g ac 0.5" % vocm,
        "Vinn inn 0 dc %g ac 0.5 180" % vocm,
        "Xfilter inp inn outp outn 0 %s %s" % (subcircuit, instance_options),
        "",
        ".control",
        "set num_threads=1",
        "set numdigits=10",
        "op",
        "print %s > %s.op" % (probes, name),
        "ac dec %d %g %g" % (PER_DECADE, START_HZ, stop),
        "let gain = v(outp) - v(outn)",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata %s.ac gain" % name,
        "echo check_values_done",
        "quit 0",
        ".endc",
        ".end",
        ""])


def ngspice(name, text):
    path = os.path.join(FOLDER, name + ".cir")
    with open(path, "w") as handle:
        handle.write(text)
    for stale in (name + ".op", name + ".ac"):
        if os.path.exists(os.path.join(FOLDER, stale)):
            os.remove(os.path.join(FOLDER, stale))
    if shutil.which("ngspice") is None:
        raise CheckError("ngspice is not on PATH")
    run = subprocess.run(["ngspice", "-b", name + ".cir"], cwd=FOLDER, capture_output=True, text=True)
    output = run.stdout + "\n" + run.stderr
    with open(os.path.join(FOLDER, name + ".log"), "w") as handle:
        handle.write(output)
    errors = [line.strip() for line in output.splitlines() if ERROR_LINE.search(line.strip())]
    if run.returncode != 0:
        errors.insert(0, "exit status %d" % run.returncode)
    if "check_values_done" not in output.splitlines():
        errors.append("no end marker")
    if errors:
        raise CheckError("ngspice on %s.cir: %s" % (name, "; ".join(errors[:4])))


def read_op(name, nodes):
    path = os.path.join(FOLDER, name + ".op")
    if not os.path.exists(path):
        raise CheckError("%s.op was not written" % name)
    levels = {}
    for line in open(path):
        if not line.strip():
            continue
        match = re.match(r"^v\(xfilter\.(\w+)\) = (\S+)$", line.strip())
        if not match:
            raise CheckError("%s.op: unparsable line '%s'" % (name, line.strip()))
        if match.group(1) in levels:
            raise CheckError("%s.op: %s printed twice" % (name, match.group(1)))
        try:
            levels[match.group(1)] = float(match.group(2))
            if not np.isfinite(levels[match.group(1)]):
                raise ValueError
        except ValueError:
            raise CheckError("%s.op: unparsable level in '%s'" % (name, line.strip()))
    missing = [node for node in nodes if node not in levels]
    if missing:
        raise CheckError("%s.op lacks %s" % (name, ", ".join(missing)))
    return levels


def read_ac(name, stop):
    path = os.path.join(FOLDER, name + ".ac")
    if not os.path.exists(path):
        raise CheckError("%s.ac was not written" % name)
    lines = open(path).read().splitlines()
    if not lines or lines[0].split() != ["frequency", "gain", "gain"]:
        raise CheckError("%s.ac: unexpected header '%s'" % (name, lines[0] if lines else ""))
    rows = []
    for line in lines[1:]:
        fields = line.split()
        try:
            if len(fields) != 3:
                raise ValueError
            rows.append([float(field) for field in fields])
            if not np.all(np.isfinite(rows[-1])):
                raise ValueError
        except ValueError:
            raise CheckError("%s.ac: unparsable line '%s'" % (name, line))
    rows = np.array(rows)
    if len(rows) < PER_DECADE * np.log10(stop / START_HZ):
        raise CheckError("%s.ac: %d points, fewer than %d a decade" % (name, len(rows), PER_DECADE))
    frequency = rows[:, 0]
    if abs(frequency[0] / START_HZ - 1) > 1e-6 or frequency[-1] < stop * (1 - 1e-6) or np.any(np.diff(frequency) <= 0):
        raise CheckError("%s.ac: the sweep runs from %g to %g Hz" % (name, frequency[0], frequency[-1]))
    return frequency, rows[:, 1] + 1j * rows[:, 2]


def falls_below(frequency, gain_db, drop_db):
    # Highest frequency where the gain is drop_db below its largest value, linear in dB
    target = gain_db.max() - drop_db
    above = np.nonzero(gain_db >= target)[0]
    last = above[-1]
    if last == len(gain_db) - 1:
        raise CheckError("the gain is still within %.3f dB of its peak at %g Hz" % (drop_db, frequency[-1]))
    f1, f2, g1, g2 = frequency[last], frequency[last + 1], gain_db[last], gain_db[last + 1]
    return f1 + (target - g1) * (f2 - f1) / (g2 - g1)


def measure(name, subcircuit, spice, vocm, bandedge, nodes, ripple, instance_options=""):
    ngspice(name, deck(name, subcircuit, spice, vocm, bandedge, nodes, instance_options))
    levels = read_op(name, nodes)
    frequency, gain = read_ac(name, 2.5 * bandedge)
    gain_db = 20 * np.log10(np.abs(gain))
    return {
        "levels": levels, "frequency": frequency, "gain": gain, "gain_db": gain_db,
        "bandedge": falls_below(frequency, gain_db, ripple),
        "minus_3db": falls_below(frequency, gain_db, HALF_POWER_DB)}


def passband_error(run, order, ripple, bandedge):
    # Largest deviation from scipy's ideal response from 10 kHz to the bandedge, in dB
    b, a = signal.cheby1(order, ripple, 2 * np.pi * bandedge, analog=True)
    band = run["frequency"] <= bandedge * (1 + 1e-9)
    _, ideal = signal.freqs(b, a, 2 * np.pi * run["frequency"][band])
    error = run["gain_db"][band] - 20 * np.log10(np.abs(ideal))
    worst = np.argmax(np.abs(error))
    return error[worst], run["frequency"][band][worst], np.angle(run["gain"][0] / ideal[0], deg=True)


def ideal_minus_3db(order, ripple, bandedge):
    # Half power below scipy's passband peak, which scipy puts at 0 dB
    b, a = signal.cheby1(order, ripple, 2 * np.pi * bandedge, analog=True)
    gain_db = lambda f: 20 * np.log10(np.abs(signal.freqs(b, a, [2 * np.pi * f])[1][0]))
    return optimize.brentq(lambda f: gain_db(f) + HALF_POWER_DB, bandedge, 10 * bandedge, rtol=1e-12)


def check_design(spec):
    print("== %s: kearc values, then ngspice with ideal op-amps" % spec, flush=True)
    path = os.path.join("specs", spec + ".tcl")
    name, order, ripple, bandedge, vocm = read_spec(os.path.join(ROOT, path))
    table = parse_table(kearc("values", path))
    spice = kearc("values", path, "view=spice")
    nodes = summing_nodes(spice)
    run = measure(spec, name + "_values", spice, vocm, bandedge, nodes, ripple)

    # Compare the passband with scipy
    error, where, phase = passband_error(run, order, ripple, bandedge)
    report("passband-" + spec, abs(error) <= 0.1,
           "worst %+.4f dB at %.4g Hz from 10 kHz to %g Hz against scipy, limit 0.1 dB" % (error, where, bandedge))
    report("sense-" + spec, abs(phase) <= 1.0, "phase against scipy at 10 kHz %+.3f degrees, limit 1" % phase)

    # Compare the bandedge and the -3 dB point
    shift = run["bandedge"] / bandedge - 1
    report("bandedge-" + spec, abs(shift) <= 0.005,
           "%.6g Hz, %+.3f %% from %g Hz, limit 0.5 %%" % (run["bandedge"], 100 * shift, bandedge))
    ideal = ideal_minus_3db(order, ripple, bandedge)
    shift = table["nominal"] / ideal - 1
    report("nominal-3db-" + spec, abs(shift) <= 1e-4,
           "kearc's nominal %.6g Hz, scipy %.8g Hz, %+.4f %%, limit 0.01 %%" % (table["nominal"], ideal, 100 * shift))
    shift = run["minus_3db"] / table["quantized"] - 1
    report("minus-3db-" + spec, abs(shift) <= 0.002,
           "ngspice %.6g Hz, kearc's quantized %.6g Hz, %+.3f %%, limit 0.2 %%"
           % (run["minus_3db"], table["quantized"], 100 * shift))

    # Compare each summing node's DC level with the table
    worst = (0.0, "")
    for node in nodes:
        integrator = node[:-3]
        if integrator not in table["vicm"]:
            raise CheckError("the table has no level shift for %s" % node)
        error = run["levels"][node] / table["vicm"][integrator] - 1
        if abs(error) >= abs(worst[0]):
            worst = (error, "%s %.4f V against %.4f V" % (node, run["levels"][node], table["vicm"][integrator]))
    report("vicm-" + spec, abs(worst[0]) <= 0.01,
           "%d summing nodes, worst %s (%+.3f %%), limit 1 %%" % (len(nodes), worst[1], 100 * worst[0]))
    return name, order, ripple, bandedge, vocm, spice, nodes, run


def planted(label, spec, design, change, instance_options, comparison):
    # A planted change passes only when its run completes, the comparison
    # catches it, and the change alone moves the figure past the limit
    name, order, ripple, bandedge, vocm, spice, nodes, nominal = design
    print("== planted %s on %s" % (label, spec), flush=True)
    run = measure(spec + "_" + label, name + "_values", change(spice), vocm, bandedge, nodes, ripple, instance_options)
    if comparison == "passband":
        error, where, _ = passband_error(run, order, ripple, bandedge)
        band = run["frequency"] <= bandedge * (1 + 1e-9)
        moved = np.abs(run["gain_db"][band] - nominal["gain_db"][band]).max()
        caught = abs(error) > 0.1 and moved > 0.1
        report("planted-%s-%s" % (label, spec), caught,
               "%s: worst %+.4f dB at %.4g Hz, %.4f dB from the unchanged run, limit 0.1 dB"
               % ("caught" if caught else "missed", error, where, moved))
    else:
        shift = run["bandedge"] / bandedge - 1
        moved = run["bandedge"] / nominal["bandedge"] - 1
        caught = abs(shift) > 0.005 and abs(moved) > 0.005
        report("planted-%s-%s" % (label, spec), caught,
               "%s: bandedge %+.3f %%, %+.3f %% from the unchanged run, limit 0.5 %%"
               % ("caught" if caught else "missed", 100 * shift, 100 * moved))


def scale_resistor(resistor, factor, halves="pn"):
    # Scale every string of a resistor, a trim string in parallel included
    def change(spice):
        pattern = re.compile(r"^(R%s(?:_trim)?_([%s]) \S+ \S+ \{rscale\*)([^}]+)\}$" % (resistor, halves), re.MULTILINE)
        found = [match.group(2) for match in pattern.finditer(spice)]
        if sorted(set(found)) != sorted(halves) or len({found.count(half) for half in halves}) != 1:
            raise CheckError("found halves %s of %s to change, expected %s" % (" ".join(found), resistor, halves))
        changed = pattern.sub(lambda m: "%s%.8g}" % (m.group(1), float(m.group(3)) * factor), spice)
        print("  %s: %d strings scaled by %g" % (resistor, len(found), factor), flush=True)
        return changed
    return change


def check_broken(design):
    name, order, ripple, bandedge, vocm, spice, nodes, _ = design
    print("== broken runs and outputs", flush=True)

    # Drop the op-amp, so that ngspice cannot build the circuit
    def no_opamp():
        text = deck("broken", name + "_values", spice, vocm, bandedge, nodes)
        text = re.sub(r"\.subckt opamp.*?\.ends opamp\n", "", text, flags=re.DOTALL)
        ngspice("broken", text)
    expect_failure("ngspice-error", no_opamp)

    # Garble one line of a finished sweep
    ngspice("garbled", deck("garbled", name + "_values", spice, vocm, bandedge, nodes))
    path = os.path.join(FOLDER, "garbled.ac")
    lines = open(path).read().splitlines()
    garbled = lines[:10] + [lines[10].replace("e", "x", 1)] + lines[11:]
    open(path, "w").write("\n".join(garbled) + "\n")
    expect_failure("garbled-sweep", lambda: read_ac("garbled", 2.5 * bandedge))

    # Cut the sweep short
    open(path, "w").write("\n".join(lines[:100]) + "\n")
    expect_failure("short-sweep", lambda: read_ac("garbled", 2.5 * bandedge))

    # Lose the operating point and garble it
    os.remove(os.path.join(FOLDER, "garbled.op"))
    expect_failure("missing-op", lambda: read_op("garbled", nodes))
    open(os.path.join(FOLDER, "garbled.op"), "w").write("v(xfilter.%s) = n/a\n" % nodes[0])
    expect_failure("garbled-op", lambda: read_op("garbled", nodes))

    # A sweep that stops before the crossing leaves the bandedge undecided
    frequency = np.logspace(4, np.log10(bandedge), 400)
    expect_failure("undecided-bandedge", lambda: falls_below(frequency, np.zeros_like(frequency), ripple))


def parse_views(spice, strings, legs):
    resistors = []
    for line in strings.splitlines():
        fields = line.split()
        if len(fields) != 7 or fields[1] not in ("p", "n"):
            raise CheckError("strings view: unparsable line '%s'" % line)
        resistors.append({"name": fields[0], "half": fields[1], "from": fields[2], "to": fields[3],
                          "n": int(fields[4]), "p": int(fields[5]), "ohms": float(fields[6])})
    injections = []
    for line in legs.splitlines():
        fields = line.split()
        if len(fields) != 8 or fields[1] not in ("input", "driving"):
            raise CheckError("legs view: unparsable line '%s'" % line)
        injections.append({"opamp": fields[0], "kind": fields[1], "resistor": fields[2], "serves": fields[3],
                           "gate": fields[4], "n": int(fields[5]), "p": int(fields[6]), "gm": float(fields[7])})
    capacitors, opamps = {}, {}
    for line in spice.splitlines():
        fields = line.split()
        if line.startswith("C"):
            capacitors[fields[1]] = fields[2]
        elif line.startswith("X"):
            if len(fields) != 6 or fields[5] != "opamp":
                raise CheckError("spice view: unparsable op-amp '%s'" % line)
            opamps[fields[0][1:]] = fields[1:5]
    if not resistors or not injections or not opamps:
        raise CheckError("a view is empty")
    return resistors, injections, capacitors, opamps


def output_currents(resistors, capacitors, voltage, net):
    # Current that net must deliver, split into its capacitor, local and driving parts
    summing = [node for node, output in capacitors.items() if output == net]
    if len(summing) != 1:
        raise CheckError("%s drives %d integrating capacitors" % (net, len(summing)))
    own = summing[0]
    capacitor = -sum((voltage(r["from"]) if r["to"] == own else voltage(r["to"])) / r["ohms"]
                     for r in resistors if own in (r["from"], r["to"]))
    local, driving, terms = 0.0, 0.0, [abs(capacitor)]
    for r in resistors:
        if net not in (r["from"], r["to"]):
            continue
        other = r["to"] if r["from"] == net else r["from"]
        current = (voltage(net) - voltage(other)) / r["ohms"]
        terms.append(abs(current))
        if other == own:
            local += current
        else:
            driving += current
    return capacitor + local + driving, driving, sum(terms)


def check_legs(spec, mode):
    print("== legs of %s with legs=%s" % (spec, mode), flush=True)
    path = os.path.join("specs", spec + ".tcl")
    words = ["values", path, "legs=" + mode]
    resistors, injections, capacitors, opamps = parse_views(
        kearc(*words, "view=spice"), kearc(*words, "view=strings"), kearc(*words, "view=legs"))

    # Pair every non-summing net with its other half
    pairs = [("INP", "INN")] + [(ports[2], ports[3]) for ports in opamps.values()]
    halves = {net for pair in pairs for net in pair}
    for r in resistors:
        for net in (r["from"], r["to"]):
            if net not in halves and net != "VSS" and net not in capacitors:
                raise CheckError("%s of %s is neither a summing node nor a paired output" % (net, r["name"]))

    # Check each leg's kind, size and gm against its resistor
    by_name = {}
    for r in resistors:
        by_name.setdefault(r["name"], []).append(r)
    worst_gm = 0.0
    problems = []
    for leg in injections:
        if leg["resistor"] not in by_name:
            problems.append("%s serves a resistor %s that the strings view lacks" % (leg["opamp"], leg["resistor"]))
            continue
        r = by_name[leg["resistor"]][0]
        if (leg["n"], leg["p"]) != (r["n"], r["p"]):
            problems.append("leg of %s is %dx%d, its resistor %dx%d" % (leg["resistor"], leg["n"], leg["p"], r["n"], r["p"]))
        worst_gm = max(worst_gm, abs(leg["gm"] * r["ohms"] - 1))
        if leg["serves"] not in opamps[leg["opamp"]][2:4]:
            problems.append("%s leg of %s serves %s, not an output of %s" % (leg["kind"], leg["resistor"], leg["serves"], leg["opamp"]))
    kinds = {leg["kind"] for leg in injections}
    if mode == "inputs" and "driving" in kinds or mode == "both" and "driving" not in kinds:
        problems.append("legs=%s gives kinds %s" % (mode, ", ".join(sorted(kinds))))
    if worst_gm > 1e-5:
        problems.append("gm differs from 1/R by %.3g" % worst_gm)
    report("legs-gm-%s-%s" % (spec, mode), not problems,
           "; ".join(problems) if problems else "%d legs, gm R within %.2g of 1 (both printed to 6 digits), limit 1e-5"
           % (len(injections), worst_gm))

    # Balance each output net with random differential levels, then with independent ones for input legs
    # A driving leg takes its gate from the other half, so it balances
    # differential levels only and draws the opposite of its resistor's
    # common-mode current.
    draws = level_draws(pairs, halves, mode)
    worst = balance(resistors, injections, capacitors, opamps, mode, draws, by_name, "resistor")
    for opamp, (error, detail) in worst.items():
        report("legs-balance-%s-%s-%s" % (spec, mode, opamp), error <= 1e-9,
               "gm taken as 1/R of its string, worst %s, error %.2g, limit 1e-9" % (detail, error))
    worst = balance(resistors, injections, capacitors, opamps, mode, draws, by_name, "printed")
    opamp, (error, detail) = max(worst.items(), key=lambda item: item[1][0])
    report("legs-balance-printed-%s-%s" % (spec, mode), error <= 1e-9,
           "gm as the legs view prints it, worst at %s, %s, error %.2g, limit 1e-9" % (opamp, detail, error))
    return resistors, injections, capacitors, opamps, draws, by_name


def level_draws(pairs, halves, mode):
    generator = np.random.default_rng(1)
    draws = []
    for _ in range(4):
        levels = {}
        for p, n in pairs:
            levels[p] = generator.uniform(-1, 1)
            levels[n] = -levels[p]
        draws.append(("differential", levels))
    if mode == "inputs":
        for _ in range(4):
            draws.append(("independent", {net: generator.uniform(-1, 1) for net in sorted(halves)}))
    return draws


def balance(resistors, injections, capacitors, opamps, mode, draws, by_name, gm_source):
    # Worst relative error of each op-amp's legs against its output-current equation
    # A leg sinks gm V(gate) from the net it serves.
    worst = {}
    for kind, levels in draws:
        voltage = lambda net: levels.get(net, 0.0)
        for opamp, ports in opamps.items():
            for net in ports[2:4]:
                total, driving, scale = output_currents(resistors, capacitors, voltage, net)
                wanted = total if mode == "both" else total - driving
                injected = 0.0
                for leg in injections:
                    if leg["serves"] == net:
                        gm = 1 / by_name[leg["resistor"]][0]["ohms"] if gm_source == "resistor" else leg["gm"]
                        injected -= gm * voltage(leg["gate"])
                error = abs(injected - wanted) / scale
                if error >= worst.get(opamp, (-1,))[0]:
                    worst[opamp] = (error, "%s %s, legs %.6g A against %.6g A" % (kind, net, injected, wanted))
    return worst


def check_planted_legs(spec, mode, parsed):
    # Each planted leg fault must upset the balance of its op-amp
    resistors, injections, capacitors, opamps, draws, by_name = parsed
    print("== planted leg faults on %s with legs=%s" % (spec, mode), flush=True)
    other = {}
    for ports in opamps.values():
        other[ports[2]], other[ports[3]] = ports[3], ports[2]
    other["INP"], other["INN"] = "INN", "INP"
    target = next(i for i, leg in enumerate(injections) if leg["kind"] == ("driving" if mode == "both" else "input"))
    leg = injections[target]
    faults = {
        "gate-on-other-half": dict(leg, gate=other[leg["gate"]]),
        "serves-other-half": dict(leg, serves=other[leg["serves"]]),
        "gate-and-serves-swapped": dict(leg, gate=leg["serves"], serves=leg["gate"]),
        "missing": None,
    }
    for label, replacement in faults.items():
        planted_legs = [replacement if i == target else entry for i, entry in enumerate(injections)]
        planted_legs = [entry for entry in planted_legs if entry is not None]
        worst = balance(resistors, planted_legs, capacitors, opamps, mode, draws, by_name, "resistor")
        opamp, (error, detail) = max(worst.items(), key=lambda item: item[1][0])
        caught = error > 1e-9
        report("planted-leg-%s-%s-%s" % (label, spec, mode), caught,
               "%s, %s leg of %s on %s, worst at %s, %s, error %.2g" % ("caught" if caught else "missed", leg["kind"],
                                                                      leg["resistor"], leg["opamp"], opamp, detail, error))


# Run every design, then the planted changes and the broken runs
if os.path.exists(FOLDER):
    shutil.rmtree(FOLDER)
os.makedirs(FOLDER)
with open(os.path.join(FOLDER, ".spiceinit"), "w") as handle:
    handle.write("* ngspice start-up, written by tests/check_values.py\nset num_threads=1\nset rndseed=1\n")

designs = {}
for spec in ("lpf5", "lpf3"):
    try:
        designs[spec] = check_design(spec)
    except (CheckError, OSError, KeyError, ValueError, IndexError) as problem:
        report("design-" + spec, False, str(problem))

for label, change, options, comparison in (
        ("bq2-rq-plus-5pct", scale_resistor("bq2_rq", 1.05), "", "passband"),
        ("bq2-rq-p-plus-5pct", scale_resistor("bq2_rq", 1.05, "p"), "", "passband"),
        ("bq2-rq-minus-5pct", scale_resistor("bq2_rq", 0.95), "", "passband"),
        ("cscale-1.01", lambda spice: spice, "cscale=1.01", "bandedge"),
        ("cscale-0.99", lambda spice: spice, "cscale=0.99", "bandedge")):
    try:
        if "lpf5" not in designs:
            raise CheckError("lpf5 did not run")
        planted(label, "lpf5", designs["lpf5"], change, options, comparison)
    except (CheckError, OSError, ValueError, IndexError) as problem:
        report("planted-%s-lpf5" % label, False, str(problem))

try:
    if "lpf5" not in designs:
        raise CheckError("lpf5 did not run")
    check_broken(designs["lpf5"])
except (CheckError, OSError, ValueError, IndexError) as problem:
    report("broken", False, str(problem))

for spec in ("lpf5", "lpf3"):
    for mode in ("inputs", "both"):
        try:
            parsed = check_legs(spec, mode)
            if spec == "lpf5":
                check_planted_legs(spec, mode, parsed)
        except (CheckError, OSError, ValueError, KeyError, IndexError) as problem:
            report("legs-%s-%s" % (spec, mode), False, str(problem))

print("check_values: %d passed, %d failed, run folder %s" % (results.count(True), results.count(False), FOLDER))
if results and all(results):
    shutil.rmtree(FOLDER)
sys.exit(0 if results and all(results) else 1)
