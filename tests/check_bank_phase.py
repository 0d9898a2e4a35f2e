# Bank phase limit against the ripple row

import os
import subprocess
import sys

import numpy as np
from scipy import optimize, signal

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BANDEDGE = 5e6
ALLOCATION_DB = 0.05
results = []


def report(name, ok, detail):
    results.append(ok)
    print(("PASS " if ok else "FAIL ") + name + ": " + detail, flush=True)


def kearc_variable(name):
    script = "lappend auto_path tcl; package require kearc; puts [set %s]" % name
    output = subprocess.run(["tclsh"], input=script, cwd=ROOT, capture_output=True, text=True, check=True)
    return float(output.stdout.strip())


# Ideal fifth-order 1 dB response, 5 MHz bandedge
b, a = signal.cheby1(5, 1.0, 2 * np.pi * BANDEDGE, analog=True)


def response_db(f, scale, tau):
    # Every capacitor's admittance sC becomes sC/(1 + s tau) with a series
    # switch, which puts a lead of omega tau on every integrator
    s = 2j * np.pi * f
    return 20 * np.log10(np.abs(np.polyval(b, scale * s / (1 + s * tau)) / np.polyval(a, scale * s / (1 + s * tau))))


def minus_3db(scale, tau):
    return optimize.brentq(lambda f: response_db(f, scale, tau) + 3.0, 0.8 * BANDEDGE, 1.4 * BANDEDGE)


NOMINAL = minus_3db(1.0, 0.0)


def ripple_db(phase):
    # Tune the capacitors so that the -3 dB frequency is nominal, as the code search does
    tau = phase / (2 * np.pi * BANDEDGE)
    scale = optimize.brentq(lambda c: minus_3db(c, tau) - NOMINAL, 0.9, 1.1)
    f = np.logspace(4, np.log10(BANDEDGE), 4000)
    gain = response_db(f, scale, tau)
    return gain.max() - gain.min()


# Check the model without a lead against the design ripple and the ideal -3 dB frequency
report("phase-model-ideal", abs(ripple_db(0.0) - 1.0) < 1e-3 and abs(NOMINAL / 5.1684e6 - 1) < 1e-4,
       "no lead reads %.4f dB, -3 dB at %.4f MHz" % (ripple_db(0.0), NOMINAL / 1e6))

# Check a lead of 1.549 mrad, 49.3 ps at 5 MHz, against the hand model's 1.07 to 1.08 dB
check = ripple_db(1.549e-3)
report("phase-model-point", 1.07 <= check <= 1.085, "1.549 mrad reads %.4f dB" % check)

# The limit spends the allocation and no more than a tenth beyond it
limit = kearc_variable("kearc::measure::phase_limit")
at_limit = ripple_db(limit)
past = ripple_db(1.1 * limit)
report("phase-limit-within", at_limit <= 1.0 + ALLOCATION_DB,
       "%.3g rad reads %.4f dB, allocation %.2f dB above 1 dB" % (limit, at_limit, ALLOCATION_DB))
report("phase-limit-tight", past > 1.0 + ALLOCATION_DB, "1.1 times the limit reads %.4f dB" % past)

sys.exit(0 if all(results) else 1)
