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
cells = ["lna_core"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "lna_core"
layout = "build/gds/lna_core.gds"
parasitics = "c"

[[bench]]
name = "lna"
deck = "benches/block/lna_alone.sp"

[[spec]]
name = "lna_noise"
figure = "lna.vn_in_nv"
max = 6.5
unit = "nV/rtHz"
cell = "lna_core"
about = "LNA input-referred noise at 7.58 MHz through C0"
