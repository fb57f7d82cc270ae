include = "signoff/chan.limits.toml"

[[spec]]
name = "thd_supply"
figure = "thd.thd_db"
max = -40
unit = "dB"
at = {vdd = [1.62, 1.98]}
about = "THD at both ends of the supply range"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
min = -60
max = 60
unit = "mV"
samples = 30
statistic = "3sigma"
about = "Output DC offset at code 7"

[[spec]]
name = "psrr"
figure = "psrr.supply_gain7_db"
max = -20
unit = "dB"
about = "Supply ripple at 7.58 MHz reaching the output, code 7"

[[spec]]
name = "model_gain7"
figure = "model.gain7_db"
min = 38
max = 42
unit = "dB"
about = "Model gain at 7.58 MHz, code 7"

[[spec]]
name = "echo"
figure = "echo.gain_db"
min = 38
max = 42
unit = "dB"
about = "Echo through the PMUT model, whole channel with sequencer"

[[spec]]
name = "tr_in_peak"
figure = "tr_echo.in_peak_v"
max = 0.2
unit = "V"
about = "Transmit: largest |v(in_lv)| from tx's rise to hold's fall"

[[spec]]
name = "tr_noise"
figure = "tr_rx.vn_in_nv"
max = 6
unit = "nV/rtHz"
about = "Receive with the pulser's 1 pF on the column: input-referred noise at 7.58 MHz, code 7"

[library]
cells = ["lna_core", "tgc", "buf", "bias"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "lna_core"
layout = "build/gds/lna_core.gds"
parasitics = "c"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "thd"
deck = "benches/thd.sp"

[[bench]]
name = "idd"
deck = "benches/idd.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"

[[bench]]
name = "psrr"
deck = "benches/psrr.sp"

[[bench]]
name = "echo"
deck = "benches/echo.sp"

[[bench]]
name = "tr_echo"
deck = "benches/tr_echo.sp"

[[bench]]
name = "tr_rx"
deck = "benches/tr_rx.sp"

[[bench]]
name = "model"
command = "python3 model/compare.py"
cell = ["lna_core", "tgc", "buf", "bias"]

[[bench]]
name = "seq_tb"
command = "bash tb/seq_tb.sh"
no_corners = "RTL simulation in Icarus, on which no analog corner bears"
