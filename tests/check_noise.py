# Independent check of the study's noise

import os
import re
import sys

import numpy as np

from checklib import CheckError, ROOT, expect_failure, report, results, run

LIMITS = os.path.join(ROOT, "signoff", "lpf5.limits.toml")
ORDER1 = os.path.join("tests", "cases", "study", "order1.tcl")
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
FSTART = 1e3
FSTOP = 10e6
PER_DECADE = 2000
TOLERANCE = 0.01
NOISE_CORNER = "ss_rc_high_hot"
GROUND = {"0", "VSS", "INP", "INN"}
NUMBER = r"[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?"


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise CheckError("%s is '%s', not a number" % (what, text))
    if not np.isfinite(value):
        raise CheckError("%s is '%s', not a finite number" % (what, text))
    return value


# Read the values view
def parse_view(spice):
    view = {"resistors": [], "capacitors": [], "opamps": []}
    inside = 0
    for line in spice.splitlines():
        if line.startswith(".subckt "):
            fields = line.split()
            if fields[2:7] != ["INP", "INN", "OUTP", "OUTN", "VSS"]:
                raise CheckError("values view: unexpected ports in '%s'" % line)
            inside = 1
            continue
        if line.startswith(".ends"):
            inside = 2
            continue
        if inside != 1 or not line.strip() or line.startswith("*"):
            continue
        match = re.match(r"^([RC]\w+) (\S+) (\S+) \{([rc])scale\*(%s)\}$" % NUMBER, line)
        if match and match.group(1)[0].lower() == match.group(4):
            kind = "resistors" if match.group(4) == "r" else "capacitors"
            view[kind].append((match.group(1), match.group(2), match.group(3), number(match.group(5), match.group(1))))
            continue
        match = re.match(r"^X(\w+) (\S+) (\S+) (\S+) (\S+) opamp$", line)
        if match:
            view["opamps"].append(match.groups())
            continue
        raise CheckError("values view: cannot read line '%s'" % line)
    if inside != 2 or not view["resistors"] or not view["capacitors"] or not view["opamps"]:
        raise CheckError("values view: no whole subcircuit with resistors, capacitors and op-amps")
    return view


# Run one point of the study and read its figures
def study(spec, base, vicm, mode):
    words = ["tclsh", "benches/study.tcl", "spec=" + spec, "base=%g" % base, "vicm=%g" % vicm, "mode=" + mode]
    return parse_study(run(words))


def parse_study(text):
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^(\w+) = (\S+)$", line)
        if not match:
            raise CheckError("study: cannot read line '%s'" % line)
        if match.group(1) in figures:
            raise CheckError("study: %s is printed twice" % match.group(1))
        figures[match.group(1)] = match.group(2) if match.group(1) == "corner" else number(match.group(2), match.group(1))
    for key in ("corner", "temp", "rscale", "cscale", "resistors"):
        if key not in figures:
            raise CheckError("study: no %s line" % key)
    if not any(key.startswith("gain_") for key in figures):
        raise CheckError("study: no gain line")
    return figures


# Temperature of a corner in the limits file
def corner_temperature(name):
    blocks = re.split(r"^\[\[", open(LIMITS).read(), flags=re.MULTILINE)
    for block in blocks:
        if block.startswith("corner]]") and re.search(r'^name = "%s"$' % name, block, re.MULTILINE):
            match = re.search(r"^temp = (\S+)$", block, re.MULTILINE)
            if match:
                return number(match.group(1), "temp of " + name)
    raise CheckError("the limits file gives no temperature for corner %s" % name)


# Nodal analysis with ideal op-amps
# The unknowns are the node voltages and the current that each op-amp output
# drives into OP and ON. Each op-amp adds two rows: V(XP) - V(XN) = 0 and
# V(OP) + V(ON) = 0, its output common mode held at AC ground. One solve of
# the transposed system per frequency gives the transfer from every node and
# from every op-amp's input source to V(OUTP) - V(OUTN).
class Engine:
    def __init__(self, view, rscale=1.0, cscale=1.0):
        nets = []
        for _, a, b, _ in view["resistors"] + view["capacitors"]:
            nets += [a, b]
        for ports in view["opamps"]:
            nets += list(ports[1:])
        self.nodes = sorted({net for net in nets if net not in GROUND})
        self.index = {net: i for i, net in enumerate(self.nodes)}
        for net in ("OUTP", "OUTN"):
            if net not in self.index:
                raise CheckError("the network has no node %s" % net)
        size = len(self.nodes) + 2 * len(view["opamps"])
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))
        self.resistors = [(name, a, b, ohms * rscale) for name, a, b, ohms in view["resistors"]]
        for _, a, b, ohms in self.resistors:
            self.stamp(self.conductance, a, b, 1.0 / ohms)
        for _, a, b, farads in view["capacitors"]:
            self.stamp(self.capacitance, a, b, farads * cscale)
        self.sources = {}
        for k, (name, xp, xn, op, on) in enumerate(view["opamps"]):
            current = len(self.nodes) + 2 * k
            difference, common = current, current + 1
            for net, column in ((op, current), (on, current + 1)):
                if net in GROUND:
                    raise CheckError("op-amp %s drives %s" % (name, net))
                self.conductance[self.index[net], column] -= 1.0
            for net, sign in ((xp, 1.0), (xn, -1.0)):
                if net not in GROUND:
                    self.conductance[difference, self.index[net]] += sign
            for net in (op, on):
                self.conductance[common, self.index[net]] += 1.0
            self.sources[name] = difference
        self.size = size

    def stamp(self, matrix, a, b, value):
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p not in GROUND and q not in GROUND:
                matrix[self.index[p], self.index[q]] += sign * value

    def adjoint(self, frequencies, output="differential"):
        # Solve A^T y = c, c picking V(OUTP) - V(OUTN) or V(OUTP) alone
        c = np.zeros(self.size)
        c[self.index["OUTP"]] = 1.0
        if output == "differential":
            c[self.index["OUTN"]] = -1.0
        result = np.empty((len(frequencies), self.size), dtype=complex)
        for start in range(0, len(frequencies), 500):
            w = 2 * np.pi * frequencies[start:start + 500]
            system = self.conductance[None, :, :] + 1j * w[:, None, None] * self.capacitance[None, :, :]
            transposed = np.transpose(system, (0, 2, 1))
            rhs = np.broadcast_to(c, (len(w), self.size))[:, :, None]
            result[start:start + 500] = np.linalg.solve(transposed, rhs)[:, :, 0]
        return result

    def transfer(self, y, a, b):
        ya = y[:, self.index[a]] if a not in GROUND else 0.0
        yb = y[:, self.index[b]] if b not in GROUND else 0.0
        return ya - yb

    def noise(self, frequencies, temp, halves="pn", output="differential"):
        # Output noise density of every resistor's 4kT/R, in V^2/Hz
        y = self.adjoint(frequencies, output)
        four_kt = 4 * BOLTZMANN * (temp + KELVIN)
        density = np.zeros(len(frequencies))
        for name, a, b, ohms in self.resistors:
            if name[-1] not in halves:
                continue
            density += four_kt / ohms * np.abs(self.transfer(y, a, b)) ** 2
        return density

    def gains(self, frequencies, output="differential"):
        y = self.adjoint(frequencies, output)
        return {name: np.abs(y[:, row]) ** 2 for name, row in self.sources.items()}


def grid(start, stop, per_decade=PER_DECADE):
    return np.logspace(np.log10(start), np.log10(stop), int(round(per_decade * np.log10(stop / start))) + 1)


def integral(frequencies, values):
    return float(np.sum(0.5 * (values[1:] + values[:-1]) * np.diff(frequencies)))


def compare(name, ours, theirs, label, unit, scale):
    error = ours / theirs - 1
    report(name, abs(error) <= TOLERANCE, "%s numpy %.5g %s, study %.5g %s, %+.3f %%, limit %.0f %%"
           % (label, ours * scale, unit, theirs * scale, unit, 100 * error, 100 * TOLERANCE))


def planted(name, ours, theirs, what):
    # A planted change must move the figure past the tolerance
    error = ours / theirs - 1
    caught = abs(error) > TOLERANCE
    report(name, caught, "%s: %s reads %+.1f %% from the study, limit %.0f %%"
           % ("caught" if caught else "missed", what, 100 * error, 100 * TOLERANCE))


# Check one point of lpf5 against ngspice
def check_point(base, vicm, mode, plant=False):
    label = "lpf5-%g-%g-%s" % (base, vicm, mode)
    print("== %s: tclsh benches/study.tcl base=%g vicm=%g mode=%s, then numpy" % (label, base, vicm, mode), flush=True)
    figures = study(os.path.join("specs", "lpf5.tcl"), base, vicm, mode)
    view = parse_view(run(["bin/kearc", "values", "specs/lpf5.tcl", "base_pf=%g" % base, "vicm=%g" % vicm, "view=spice"]))

    # Check the corner, its temperature and the scales
    temp = corner_temperature(NOISE_CORNER)
    report("corner-" + label, figures["corner"] == NOISE_CORNER and figures["temp"] == temp,
           "%s at %g C, the limits file puts %s at %g C" % (figures["corner"], figures["temp"], NOISE_CORNER, temp))
    product = figures["rscale"] * figures["cscale"]
    report("scales-" + label, abs(product - 1) <= 1e-6,
           "rscale %.6g times cscale %.6g is %.9g, limit 1 within 1e-6" % (figures["rscale"], figures["cscale"], product))

    # Integrate the resistor noise and the op-amp gains
    engine = Engine(view, figures["rscale"], figures["cscale"])
    frequencies = grid(FSTART, FSTOP)
    noise = np.sqrt(integral(frequencies, engine.noise(frequencies, figures["temp"])))
    compare("resistors-" + label, noise, figures["resistors"], "resistor noise", "uVrms", 1e6)
    gains = engine.gains(frequencies)
    printed = {key[5:] for key in figures if key.startswith("gain_")}
    report("opamps-" + label, printed == set(gains),
           "study prints gains of %s, the view has op-amps %s" % (" ".join(sorted(printed)), " ".join(sorted(gains))))
    for name in sorted(gains):
        if name in printed:
            compare("gain-%s-%s" % (name, label), integral(frequencies, gains[name]), figures["gain_" + name],
                    "|H|^2 integral of %s," % name, "MHz", 1e-6)

    # Plant one half, a wrong temperature and a single-ended output
    if plant:
        half = np.sqrt(integral(frequencies, engine.noise(frequencies, figures["temp"], halves="p")))
        planted("planted-half-" + label, half, figures["resistors"], "the p half alone")
        cold = np.sqrt(integral(frequencies, engine.noise(frequencies, 27.0)))
        planted("planted-temperature-" + label, cold, figures["resistors"], "27 C in place of %g C" % figures["temp"])
        unscaled = Engine(view)
        plain = np.sqrt(integral(frequencies, unscaled.noise(frequencies, figures["temp"])))
        planted("planted-rscale-" + label, plain, figures["resistors"], "the resistors at tt")
        single = engine.gains(frequencies, output="single")
        name = sorted(single)[-1]
        planted("planted-single-ended-" + label, integral(frequencies, single[name]), figures["gain_" + name],
                "the gain of %s to OUTP alone" % name)


# Check the one-pole case against kT/C
# With ideal op-amps a current at either summing node reaches the
# differential output through 1/(G_f + jwC) alone, since the node's common
# mode absorbs the rest. Both halves then give 2 * 4kT G_sum / |G_f + jwC|^2,
# whose integral over all frequencies is 2 kT G_sum / (G_f C), and over a band
# 8kT G_sum / G_f^2 times fc (atan(f2/fc) - atan(f1/fc)), fc = G_f / (2 pi C).
def one_pole(view):
    halves = {}
    for output, summing in (("OUTP", "fos_xn"), ("OUTN", "fos_xp")):
        feedback = sum(1 / ohms for _, a, b, ohms in view["resistors"] if {a, b} == {output, summing})
        total = sum(1 / ohms for _, a, b, ohms in view["resistors"] if summing in (a, b))
        capacitance = sum(farads for _, a, b, farads in view["capacitors"] if {a, b} == {output, summing})
        halves[output] = (feedback, total, capacitance)
    if abs(halves["OUTP"][0] / halves["OUTN"][0] - 1) > 1e-9 or abs(halves["OUTP"][2] / halves["OUTN"][2] - 1) > 1e-9:
        raise CheckError("the two halves of the one-pole network differ")
    if not all(value > 0 for value in halves["OUTP"]):
        raise CheckError("the one-pole network lacks a feedback resistor or capacitor")
    return halves["OUTP"]


def band_share(fc, start, stop):
    return fc * (np.arctan(stop / fc) - np.arctan(start / fc))


def check_one_pole():
    base, vicm = 3.0, 0.45
    print("== one pole: %s base=%g vicm=%g against kT/C, numpy and ngspice" % (ORDER1, base, vicm), flush=True)
    view = parse_view(run(["bin/kearc", "values", ORDER1, "base_pf=%g" % base, "vicm=%g" % vicm, "view=spice"]))
    feedback, total, capacitance = one_pole(view)

    # Compare numpy over a wide band with kT/C
    temp = 27.0
    kt = BOLTZMANN * (temp + KELVIN)
    engine = Engine(view)
    wide = grid(1e-2, 1e14, 200)
    bare = {"resistors": [entry for entry in view["resistors"] if "_rf" in entry[0]],
            "capacitors": view["capacitors"], "opamps": view["opamps"]}
    ours = integral(wide, Engine(bare).noise(wide, temp))
    hand = 2 * kt / capacitance
    error = ours / hand - 1
    report("ktc-feedback-only", abs(error) <= 1e-3,
           "numpy %.6g uVrms, 2kT/C %.6g uVrms at %g pF, %+.4f %%, limit 0.1 %%"
           % (1e6 * np.sqrt(ours), 1e6 * np.sqrt(hand), 1e12 * capacitance, 100 * error))
    ours = integral(wide, engine.noise(wide, temp))
    hand = 2 * kt * total / (feedback * capacitance)
    error = ours / hand - 1
    report("ktc-whole", abs(error) <= 1e-3,
           "numpy %.6g uVrms, 2kT/C G_sum/G_f %.6g uVrms, G_sum/G_f %.4f, %+.4f %%, limit 0.1 %%"
           % (1e6 * np.sqrt(ours), 1e6 * np.sqrt(hand), total / feedback, 100 * error))

    # Compare ngspice at the study's band and corner with numpy and the band's closed form
    figures = study(ORDER1, base, vicm, "sim")
    r, c, temp = figures["rscale"], figures["cscale"], figures["temp"]
    frequencies = grid(FSTART, FSTOP)
    scaled = Engine(view, r, c)
    ours = np.sqrt(integral(frequencies, scaled.noise(frequencies, temp)))
    compare("resistors-order1", ours, figures["resistors"], "resistor noise", "uVrms", 1e6)
    fc = feedback / r / (2 * np.pi * capacitance * c)
    hand = np.sqrt(8 * BOLTZMANN * (temp + KELVIN) * (total / r) / (feedback / r) ** 2 * band_share(fc, FSTART, FSTOP))
    error = hand / figures["resistors"] - 1
    report("closed-form-order1", abs(error) <= TOLERANCE,
           "closed form %.5g uVrms, study %.5g uVrms at fc %.4g kHz, %+.3f %%, limit %.0f %%"
           % (1e6 * hand, 1e6 * figures["resistors"], 1e-3 * fc, 100 * error, 100 * TOLERANCE))

    # Compare the op-amp's gain with 1 + (G_sum^2 - G_f^2) / |G_f + jwC|^2 integrated
    gain = integral(frequencies, scaled.gains(frequencies)["fos"])
    compare("gain-fos-order1", gain, figures["gain_fos"], "|H|^2 integral of fos,", "MHz", 1e-6)
    hand = (FSTOP - FSTART) + (total ** 2 - feedback ** 2) / feedback ** 2 * band_share(fc, FSTART, FSTOP)
    error = hand / figures["gain_fos"] - 1
    report("closed-form-gain-order1", abs(error) <= TOLERANCE,
           "closed form %.6g MHz, study %.6g MHz, %+.3f %%, limit %.0f %%"
           % (1e-6 * hand, 1e-6 * figures["gain_fos"], 100 * error, 100 * TOLERANCE))


def check_broken():
    print("== broken study output and values view", flush=True)
    good = "corner = ss_rc_high_hot\ntemp = 85\nrscale = 1.1\ncscale = 0.9\nresistors = 3e-4\ngain_fos = 1e7\n"
    expect_failure("study-garbled-line", lambda: parse_study(good + "resistors: 3e-4\n"))
    expect_failure("study-nan", lambda: parse_study(good.replace("3e-4", "nan")))
    expect_failure("study-no-resistors", lambda: parse_study(good.replace("resistors = 3e-4\n", "")))
    expect_failure("study-no-gain", lambda: parse_study(good.replace("gain_fos = 1e7\n", "")))
    expect_failure("study-twice", lambda: parse_study(good + "temp = 27\n"))
    view = ".subckt x_values INP INN OUTP OUTN VSS rscale=1 cscale=1\nRa INP x {rscale*1e3}\n" \
           "Ca x OUTP {cscale*1e-12}\nXa y x OUTP OUTN opamp\n"
    expect_failure("view-no-ends", lambda: parse_view(view))
    expect_failure("view-swapped-scale", lambda: parse_view(view.replace("rscale*1e3", "cscale*1e3") + ".ends\n"))
    expect_failure("view-no-opamp", lambda: parse_view(view.replace("Xa y x OUTP OUTN opamp\n", "") + ".ends\n"))
    expect_failure("view-garbled", lambda: parse_view(view.replace("{rscale*1e3}", "1e3") + ".ends\n"))


# Run the checks
for label, step in (("lpf5-5.227-0.55-sim", lambda: check_point(5.227, 0.55, "sim", plant=True)),
                    ("lpf5-3-0.7-sim", lambda: check_point(3.0, 0.7, "sim")),
                    ("lpf5-5.227-0.55-physical", lambda: check_point(5.227, 0.55, "physical")),
                    ("one-pole", check_one_pole),
                    ("broken", check_broken)):
    try:
        step()
    except (CheckError, OSError, KeyError, ValueError, IndexError, np.linalg.LinAlgError) as problem:
        report("run-" + label, False, str(problem))

print("check_noise: %d passed, %d failed" % (results.count(True), results.count(False)))
sys.exit(0 if results and all(results) else 1)
