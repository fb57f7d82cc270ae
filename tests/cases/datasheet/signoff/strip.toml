# the channel drawn as one strip: its width against a column's pitch, and its gain on its own
# flat extraction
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

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"

[library]
cells = ["rx_channel", "lna_core", "tgc"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "rx_channel"
layout = "build/gds/rx_channel.gds"
lef = ["build/lef/rx_channel.lef"]
parasitics = "c"

[[cell]]
name = "lna_core"
layout = ""

[[cell]]
name = "tgc"
layout = ""

[[bench]]
name = "strip"
deck = "benches/strip.sp"

[[spec]]
name = "strip_width"
figure = "rx_channel.width_um"
max = 195
unit = "um"
about = "Width of the strip, the pitch of a column"

[[spec]]
name = "strip_gain"
figure = "strip.gain7_db"
min = 38
max = 42
unit = "dB"
cell = "rx_channel"
about = "Gain at 7.58 MHz, code 7, on the strip's flat extraction"
