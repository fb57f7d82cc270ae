# The strip's LEF abstract, written by Magic from the built GDS: its size, each port's pin shapes
# as labelled in the top cell, and every other piece of metal as an obstruction (-hide).
# Run from the project's root: magic -dnull -noconsole -rcfile <sky130A.magicrc> layout/lef.tcl
gds read build/gds/rx_channel.gds
load rx_channel
file mkdir build/lef
lef write build/lef/rx_channel.lef -hide -toplayer
quit -noprompt
