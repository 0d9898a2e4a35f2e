# Independent check of the bank range

import os
import re
import subprocess
import sys

import numpy as np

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


def kearc_range(key):
    output = subprocess.run([os.path.join(ROOT, "bin", "kearc"), "range", os.path.join(ROOT, "specs", "lpf5.tcl"),
                             "show=" + key], capture_output=True, text=True, check=True)
    return float(output.stdout.strip())


# Read the corners with numpy arrays over low, nominal and high
corners = ["low", "nom", "high"]
sheet = np.array([corner_value("parameters_res_%s.spice" % c, "sw_sky130_fd_pr__res_xhigh_po_rs") for c in corners])
head_scale = np.array([corner_value("parameters_res_%s.spice" % c, "sw_poly_head_res") for c in corners])
area = np.array([corner_value("parameters_cap_%s.spice" % c, "sw_cap_mim_ca") for c in corners]) * 1e15
edge = np.array([corner_value("parameters_cap_%s.spice" % c, "sw_cap_mim_dw") for c in corners]) * 1e6
polycd = np.array([0.0, corner_value("parameters_fet_ss.spice", "sw_polycd"), corner_value("parameters_fet_ff.spice", "sw_polycd")]) * 1e6

# Unit resistor 1.41 by 5.4 um and MiM unit 4.4 um square
width, length, side = 1.41, 5.4, 4.4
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
for rs, head in zip(sheet, head_scale):
    for bias in polycd:
        for temp in temps:
            for ca, dw in zip(area, edge):
                products.append(resistor(rs, head, bias, temp, True) * ca * (side + dw) ** 2 / nominal)
products = np.array(products)

# Compare the span and n_fix with kearc
span_lo = 0.95 / products.max()
span_hi = 1.02 / products.min()
n_fix = int(np.floor(127 * span_lo / (span_hi - span_lo)))
print("numpy: RC %.4f to %.4f, span %.4f to %.4f, n_fix %d" % (products.min(), products.max(), span_lo, span_hi, n_fix))
report("range-n-fix", n_fix == int(kearc_range("n_fix")), "numpy %d, kearc %s" % (n_fix, kearc_range("n_fix")))
report("range-span-low", abs(span_lo - kearc_range("span_lo")) < 1e-3, "numpy %.4f, kearc %.4f" % (span_lo, kearc_range("span_lo")))
report("range-span-high", abs(span_hi - kearc_range("span_hi")) < 1e-3, "numpy %.4f, kearc %.4f" % (span_hi, kearc_range("span_hi")))
n_nom = kearc_range("n_nom")
report("range-reach", n_fix / n_nom <= span_lo and (n_fix + 127) / n_nom >= span_hi,
       "reach %.4f to %.4f" % (n_fix / n_nom, (n_fix + 127) / n_nom))

sys.exit(0 if all(results) else 1)
