* probe_pad_plain: metal4 pad over a metal3 plate, no device
* The pad and the plate are two nets with only wiring capacitance between
* them, which LVS does not compare, so the subcircuit holds no element.
.subckt probe_pad_plain TOP BOT
.ends probe_pad_plain
