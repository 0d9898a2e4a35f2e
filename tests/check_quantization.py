# Bank step against the ripple and bandedge rows

import os
import subprocess
import sys

import numpy as np
from scipy import signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
results = []


def report(name, ok, detail):
    results.append(ok)
    print(("PASS " if ok else "FAIL ") + name + ": " + detail, flush=True)


def kearc_range(key):
    output = subprocess.run([os.path.join(ROOT, "bin", "kearc"), "range", os.path.join(ROOT, "specs", "lpf5.tcl"),
                             "show=" + key], capture_output=True, text=True, check=True)
    return float(output.stdout.strip())


def kearc_variable(name):
    script = "lappend auto_path tcl; package require kearc; puts [set %s]" % name
    output = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, check=True)
    return float(output.stdout.strip())


# Ideal fifth-order 1 dB response, 5 MHz bandedge
b, a = signal.cheby1(5, 1.0, 2 * np.pi * 5e6, analog=True)


def ripple_db(tuning):
    # Ripple over the fixed band 10 kHz to 5 MHz of a filter scaled by 1 + tuning
    f = np.logspace(4, np.log10(5e6), 4000)
    _, h = signal.freqs(b, a, 2 * np.pi * f / (1 + tuning))
    gain = 20 * np.log10(np.abs(h))
    return gain.max() - gain.min()


# Check the ripple figure against hand values of |H|^2 = 1/(1+e^2 c_n^2)
epsilon2 = 10 ** 0.1 - 1
hand = 10 * np.log10(1 + epsilon2 * np.cosh(5 * np.arccosh(1 / (1 - 0.0063))) ** 2)
report("ripple-hand", abs(ripple_db(-0.0063) - hand) < 0.01, "0.63%% low: %.3f dB, hand %.3f dB" % (ripple_db(-0.0063), hand))

# One-sided choice: the tuning error lies between 0 and one step, up to the
# largest step that the bank measurement admits
largest = kearc_variable("kearc::measure::step_limit") / 100
designed = kearc_range("worst_step")
report("designed-step", designed <= largest,
       "the range's largest step is %.3f%%, the bank measurement admits %.2f%%" % (100 * designed, 100 * largest))
worst_ripple = max(ripple_db(e) for e in np.linspace(0, largest, 11))
report("one-sided-ripple", worst_ripple <= 1.3, "worst %.3f dB over 0 to +%.2f%%" % (worst_ripple, 100 * largest))
report("one-sided-bandedge", 5.0 * (1 + largest) <= 5.15, "bandedge up to %.3f MHz" % (5.0 * (1 + largest)))

# Nearest-code choice loses the ripple row even with 7 bits
nearest = ripple_db(-largest / 2)
report("nearest-code-fails", nearest > 1.3, "half a step low reads %.3f dB" % nearest)

sys.exit(0 if all(results) else 1)
