# the drawn T/R switch alone: its rows on its block bench
kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[library]
cells = ["tr_switch"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "tr_switch"
layout = "build/gds/tr_switch.gds"
parasitics = "c"

[[bench]]
name = "tr_switch"
deck = "benches/block/tr_switch.sp"

[[spec]]
name = "tr_ron"
figure = "tr_switch.ron_ohm"
max = 100
unit = "Ohm"
cell = "tr_switch"
about = "On-resistance of the series switch Mtr in receive"

[[spec]]
name = "tr_t_ring"
figure = "tr_switch.t_ring_ns"
min = 250
max = 350
unit = "ns"
cell = "tr_switch"
about = "Ring time: from tx's fall to the shunt's gate at vdd / 2"
