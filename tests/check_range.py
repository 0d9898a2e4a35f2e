# Independent check of the bank range

import os
import re
import subprocess
import sys

import numpy as np
from scipy.optimize import brentq

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONTINUOUS = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous")
results = []


def report(name, ok, detail):
    results.append(ok)
    print(("PASS " if ok else "FAIL ") + name + ": " + detail, flush=True)


def corner_value(filename, name):
    text = open(os.path.join(CONTINUOUS, filename)).read()
    match = re.search(r"\.param\s+" + name + r"\s*=\s*\{([-0-9.e+]+)\+corner_factor\*([-0-9.e+]+)\}", text)
    return float(match.group(1)) + float(match.group(2))


def kearc_text(key):
    output = subprocess.run([os.path.join(ROOT, "bin", "kearc"), "range", os.path.join(ROOT, "specs", "lpf5.tcl"),
                             "show=" + key], capture_output=True, text=True, check=True)
    return output.stdout.strip()


def kearc_range(key):
    return float(kearc_text(key))


# Read the corners with numpy arrays over low, nominal and high
corners = ["low", "nom", "high"]
sheet = np.array([corner_value("parameters_res_%s.spice" % c, "sw_sky130_fd_pr__res_xhigh_po_rs") for c in corners])
head_scale = np.array([corner_value("parameters_res_%s.spice" % c, "sw_poly_head_res") for c in corners])
area = np.array([corner_value("parameters_cap_%s.spice" % c, "sw_cap_mim_ca") for c in corners]) * 1e15
edge = np.array([corner_value("parameters_cap_%s.spice" % c, "sw_cap_mim_dw") for c in corners]) * 1e6
polycd = np.array([0.0, corner_value("parameters_fet_ss.spice", "sw_polycd"), corner_value("parameters_fet_ff.spice", "sw_polycd")]) * 1e6

# Unit resistor 1.41 by 5.4 um, MiM unit 4.4 um square and fixed capacitor 8.95 um square
width, length, side, fixed_side = 1.41, 5.4, 4.4, 8.95
temps = np.array([-40.0, 27.0, 85.0])


def resistor(rs, head, bias, temp, physical):
    weff = width - 0.056 + 2 * bias
    heads = 2 * 188.2 / (weff + 1.41) * head * (1 - 4.3e-4 * (temp - 25) - 1.3e-5 * (temp - 25) ** 2)
    body = rs * (length - 0.0592) / weff
    if physical:
        body = body * (1 + (-1.47e-3 - 5e-7 * rs) * (temp - 25) + 2.7e-6 * (temp - 25) ** 2)
    return heads + body


nominal = resistor(sheet[1], head_scale[1], 0.0, 27.0, False) * area[1] * (side + edge[1]) ** 2
products = []
worth = []
names = []
for rs, head, res_name in zip(sheet, head_scale, corners):
    for bias, poly_name in zip(polycd, ["tt", "ss", "ff"]):
        for temp in temps:
            for ca, dw, cap_name in zip(area, edge, corners):
                products.append(resistor(rs, head, bias, temp, True) * ca * (side + dw) ** 2 / nominal)
                worth.append((fixed_side + dw) ** 2 / (side + dw) ** 2)
                names.append("res %s, poly %s, cap %s, %g C" % (res_name, poly_name, cap_name, temp))
products = np.array(products)
worth = np.array(worth)

# Compare the span with kearc
span_lo = 0.95 / products.max()
span_hi = 1.02 / products.min()
all_units = 127 * span_lo / (span_hi - span_lo)
print("numpy: RC %.4f to %.4f, span %.4f to %.4f, n_fix %.3f if the fixed part were all units"
      % (products.min(), products.max(), span_lo, span_hi, all_units))
report("range-span-low", abs(span_lo - kearc_range("span_lo")) < 1e-3, "numpy %.4f, kearc %.4f" % (span_lo, kearc_range("span_lo")))
report("range-span-high", abs(span_hi - kearc_range("span_hi")) < 1e-3, "numpy %.4f, kearc %.4f" % (span_hi, kearc_range("span_hi")))


# Count the fixed part in each corner's units, as the bank builds it
def fixed_part(counts):
    counts = np.asarray(counts)
    return np.outer(worth, counts // 4) + counts % 4


def bounds(fixed):
    low = (products[:, None] * fixed / 0.95).max(axis=0)
    high = (products[:, None] * (fixed + 127) / 1.02).min(axis=0)
    return low, high


# Scan every n_fix the bank takes for the largest that reaches both ends
counts = np.arange(0, 1001)
low, high = bounds(fixed_part(counts))
reached = counts[low <= high]
n_whole = int(reached.max())
report("range-n-fix-in-reach", n_whole < 1000, "the largest n_fix reached is %d of 1000" % n_whole)


# Interpolate the fixed part between n_fix and the next whole value
def gap(x):
    whole = int(np.floor(x))
    share = x - whole
    fixed = (1 - share) * fixed_part([whole]) + share * fixed_part([whole + 1])
    low, high = bounds(fixed)
    return high[0] - low[0]


n_edge = brentq(gap, n_whole, n_whole + 1 - 1e-12, xtol=1e-12)
fixed_at_edge = fixed_part([n_whole]) + (n_edge - n_whole) * (fixed_part([n_whole + 1]) - fixed_part([n_whole]))
bind_lo = names[int(np.argmax(products * fixed_at_edge[:, 0]))]
bind_hi = names[int(np.argmin(products * (fixed_at_edge[:, 0] + 127)))]
print("numpy: fixed capacitor %.4f, %.4f, %.4f units at cap low, nom, high"
      % tuple((fixed_side + edge) ** 2 / (side + edge) ** 2))
print("numpy: n_fix %d, edge %.4f, margin %.4f, low end at %s, high end at %s"
      % (n_whole, n_edge, n_edge - n_whole, bind_lo, bind_hi))

# Compare the edge term's figures with kearc
report("range-fixed-tt", abs(worth[names.index("res nom, poly tt, cap nom, 27 C")] - 4) < 1e-9,
       "the fixed capacitor is four units at tt")
kearc_fix = int(kearc_range("n_fix"))
report("range-n-fix", n_whole == kearc_fix, "numpy %d, kearc %d" % (n_whole, kearc_fix))
kearc_edge = kearc_range("n_edge")
report("range-edge", abs(n_edge - kearc_edge) < 1e-6, "numpy %.6f, kearc %.6f" % (n_edge, kearc_edge))
kearc_margin = kearc_range("n_margin")
report("range-margin", abs(n_edge - n_whole - kearc_margin) < 1e-6,
       "numpy %.6f, kearc %.6f" % (n_edge - n_whole, kearc_margin))
kearc_lo = kearc_text("bind_lo")
kearc_hi = kearc_text("bind_hi")
report("range-binding", bind_lo == kearc_lo and bind_hi == kearc_hi,
       "numpy %s and %s, kearc %s and %s" % (bind_lo, bind_hi, kearc_lo, kearc_hi))

# Check that kearc's nominal reaches both ends at every corner
n_nom = kearc_range("n_nom")
fixed = fixed_part([kearc_fix])[:, 0]
reach_low = (products * fixed / n_nom).max()
reach_high = (products * (fixed + 127) / n_nom).min()
report("range-reach", reach_low <= 0.95 and reach_high >= 1.02,
       "code 0 at %.4f and the top code at %.4f of nominal RC" % (reach_low, reach_high))

sys.exit(0 if all(results) else 1)
