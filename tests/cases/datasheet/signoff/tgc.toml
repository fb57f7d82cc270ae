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
cells = ["tgc"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "tgc"
layout = "build/gds/tgc.gds"
parasitics = "c"

[[bench]]
name = "tgc"
deck = "benches/block/tgc.sp"

[[spec]]
name = "tgc_gain7"
figure = "tgc.gain7_db"
min = 19.55
unit = "dB"
cell = "tgc"
about = "TGC gain at 7.58 MHz, code 7"
