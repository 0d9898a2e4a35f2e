# Independent check of kearc poles and sections

import os
import re
import sys

import numpy as np
from scipy import optimize, signal

from checklib import ROOT, CheckError, kearc, report, results

CASES = os.path.join(ROOT, "tests", "cases", "poles.txt")
TOLERANCE = 1e-3
HALF_POWER_DB = 10 * np.log10(2)




def parse_poles(text):
    poles = []
    for line in text.splitlines():
        fields = line.split()
        if len(fields) != 2:
            raise ValueError("unparsable pole line '%s'" % line)
        poles.append(complex(float(fields[0]), float(fields[1])))
    if not poles:
        raise ValueError("no poles printed")
    return poles


def parse_sections(text):
    lines = text.splitlines()
    if len(lines) < 3 or not lines[0].startswith("#") or not lines[1].startswith("#"):
        raise ValueError("expected two comment lines, got '%s'" % "', '".join(lines[:2]))
    match = re.search(r"([-+0-9.eE]+) Hz$", lines[0])
    if not match:
        raise ValueError("no -3 dB frequency at the end of '%s'" % lines[0])
    sections = []
    for line in lines[2:]:
        fields = line.split()
        if len(fields) != 3:
            raise ValueError("unparsable section line '%s'" % line)
        name, f0, q = fields
        sections.append((name, float(f0), None if q == "-" else float(q)))
    return float(match.group(1)), sections


def read_cases(path):
    cases = []
    for number, line in enumerate(open(path), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError("%s:%d: expected order ripple bandedge, got '%s'" % (path, number, line))
        cases.append((int(fields[0]), float(fields[1]), float(fields[2]), fields))
    return cases


def read_spec(path):
    values = {}
    for line in open(path):
        fields = line.split()
        if len(fields) == 2 and fields[0] in ("order", "ripple_db", "bandedge_hz"):
            values[fields[0]] = fields[1]
    return int(values["order"]), float(values["ripple_db"]), float(values["bandedge_hz"])


def scipy_poles(order, ripple, bandedge):
    _, poles, _ = signal.cheby1(order, ripple, 2 * np.pi * bandedge, analog=True, output="zpk")
    return list(poles)


def match(found, expected):
    # Pair the poles one to one and return the worst error over each pole's magnitude
    if len(found) != len(expected):
        return np.inf
    distance = np.array([[abs(f - e) / abs(e) for e in expected] for f in found])
    rows, columns = optimize.linear_sum_assignment(distance)
    return distance[rows, columns].max()


def minus_3db(order, ripple, bandedge):
    # Half power below the passband peak, which lies the ripple above DC for an even order
    b, a = signal.cheby1(order, ripple, 2 * np.pi * bandedge, analog=True)
    gain = lambda f: np.abs(signal.freqs(b, a, [2 * np.pi * f])[1][0])
    peak = gain(0.0) * (1.0 if order % 2 else 10 ** (ripple / 20))
    grid = np.linspace(0.0, bandedge, 20001)
    swept = np.abs(signal.freqs(b, a, 2 * np.pi * grid)[1]).max()
    if abs(20 * np.log10(swept / peak)) > 1e-3:
        raise ValueError("the swept passband peak %.6g differs from %.6g" % (swept, peak))
    target = peak * 10 ** (-HALF_POWER_DB / 20)
    return optimize.brentq(lambda f: gain(f) - target, bandedge, 10 * bandedge, xtol=1e-14 * bandedge, rtol=1e-14)


def check_order(name, poles):
    # Real pole first, then each pair with its upper pole first, by rising Q
    problems = []
    rest = poles
    if len(poles) % 2:
        if poles[0].imag != 0:
            problems.append("first pole %s is not real" % poles[0])
        rest = poles[1:]
    quality = []
    for upper, lower in zip(rest[0::2], rest[1::2]):
        if not (upper.imag > 0 and lower == upper.conjugate()):
            problems.append("%s and %s are not an upper pole and its conjugate" % (upper, lower))
        quality.append(abs(upper) / (-2 * upper.real))
    if any(b < a for a, b in zip(quality, quality[1:])):
        problems.append("Q falls: %s" % ", ".join("%.4g" % q for q in quality))
    report("order-" + name, not problems, "; ".join(problems) if problems else "real pole first, pairs upper first by rising Q")


def check_poles(name, found, expected):
    worst = match(found, expected)
    report("poles-" + name, worst <= TOLERANCE,
           "%d poles, worst error %.3g of the pole's magnitude, limit %g" % (len(found), worst, TOLERANCE))


def check_sections(name, text, order, ripple, bandedge, expected):
    f3_kearc, sections = parse_sections(text)
    real = [p for p in expected if p.imag == 0]
    upper = sorted([p for p in expected if p.imag > 0], key=lambda p: abs(p) / (-2 * p.real))
    wanted = [("fos", abs(p) / (2 * np.pi), None) for p in real]
    wanted += [("bq%d" % (i + 1), abs(p) / (2 * np.pi), abs(p) / (-2 * p.real)) for i, p in enumerate(upper)]
    problems = []
    if [s[0] for s in sections] != [w[0] for w in wanted]:
        problems.append("sections %s, expected %s" % (" ".join(s[0] for s in sections), " ".join(w[0] for w in wanted)))
    worst = 0.0
    for (section, f0, q), (_, f0_ideal, q_ideal) in zip(sections, wanted):
        worst = max(worst, abs(f0 / f0_ideal - 1))
        if (q is None) != (q_ideal is None):
            problems.append("%s has Q %s, expected %s" % (section, q, q_ideal))
        elif q is not None:
            worst = max(worst, abs(q / q_ideal - 1))
    if worst > TOLERANCE:
        problems.append("worst f0 or Q error %.3g" % worst)
    report("sections-" + name, not problems,
           "; ".join(problems) if problems else "%d sections, worst f0 or Q error %.3g, limit %g" % (len(sections), worst, TOLERANCE))

    f3_scipy = minus_3db(order, ripple, bandedge)
    error = f3_kearc / f3_scipy - 1
    report("minus-3db-" + name, abs(error) <= 1e-4,
           "kearc %.6g Hz, scipy.signal.freqs %.8g Hz, error %.2g, limit 1e-4" % (f3_kearc, f3_scipy, error))


def run_case(name, words, order, ripple, bandedge):
    print("== %s: order %d, %g dB, bandedge %g Hz" % (name, order, ripple, bandedge), flush=True)
    expected = scipy_poles(order, ripple, bandedge)
    for step in ("poles", "sections"):
        try:
            if step == "poles":
                found = parse_poles(kearc("poles", *words))
                check_order(name, found)
                check_poles(name, found, expected)
            else:
                check_sections(name, kearc("sections", *words), order, ripple, bandedge, expected)
        except (RuntimeError, ValueError) as problem:
            report(step + "-" + name, False, str(problem))


# Check the acceptance case against its hand values
print("== acceptance: order 5, 1 dB, bandedge 1 Hz", flush=True)
hand = [-1.8189, -1.4716 + 3.8448j, -1.4716 - 3.8448j, -0.5621 + 6.2210j, -0.5621 - 6.2210j]
try:
    acceptance = parse_poles(kearc("poles", "order=5", "ripple=1.0", "bandedge=1"))
    check_poles("acceptance-hand", acceptance, hand)
except (RuntimeError, ValueError) as problem:
    acceptance = None
    report("poles-acceptance-hand", False, str(problem))

# Show that the matching catches a swap, a lost conjugate, a factor of 2 pi and one pole off
print("== sharpness of the pole matching", flush=True)
planted = {
    "swapped-real-imag": [complex(p.imag, p.real) for p in hand],
    "missing-conjugate": hand[:-1],
    "conjugate-as-upper": hand[:-1] + [hand[-2]],
    "times-2pi": [2 * np.pi * p for p in hand],
    "over-2pi": [p / (2 * np.pi) for p in hand],
    "one-of-five-off-3e-3": [p * (1.003 if i == 0 else 1.0) for i, p in enumerate(scipy_poles(5, 1.0, 1.0))],
}
for name, poles in planted.items():
    worst = match(poles, scipy_poles(5, 1.0, 1.0))
    report("planted-" + name, worst > TOLERANCE, "caught with a worst error of %.3g" % worst if worst > TOLERANCE
           else "not caught, worst error %.3g" % worst)

# Compare each specification with scipy
for spec in ("lpf5", "lpf3"):
    path = os.path.join("specs", spec + ".tcl")
    order, ripple, bandedge = read_spec(os.path.join(ROOT, path))
    run_case(spec, [path], order, ripple, bandedge)

# Compare the parameter cases with scipy
try:
    cases = read_cases(CASES)
except (OSError, ValueError) as problem:
    cases = []
    report("cases", False, str(problem))
for order, ripple, bandedge, fields in cases:
    name = "%s-%s-%s" % tuple(fields)
    run_case(name, ["order=" + fields[0], "ripple=" + fields[1], "bandedge=" + fields[2]], order, ripple, bandedge)

print("check_poles: %d passed, %d failed" % (results.count(True), results.count(False)))
sys.exit(0 if results and all(results) else 1)
