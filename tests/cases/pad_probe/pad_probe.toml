include = "signoff/lpf5.limits.toml"

[vars]
top = "lpf5"

[library]
cells = [
    "probe_pad_4p0",
    "probe_pad_3p0",
    "probe_pad_2p0",
    "probe_pad_1p0",
    "probe_pad_plain",
]
layout = "tests/cases/pad_probe/{cell}.mag"
schematic = "tests/cases/pad_probe/{cell}.spice"
mag_path = ["tests/cases/pad_probe"]
