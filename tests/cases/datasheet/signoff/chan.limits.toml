# limits of a small channel: three corners and the specification's rows
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vref = 1.0}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = {vref = 1.0}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85
res = "low"
cap = "low"
params = {vref = 1.0}

[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 10
unit = "nV/rtHz"
about = "Input-referred noise at 7.58 MHz, code 7"

[[spec]]
name = "gain"
figure = "ac.gain7_db"
min = 38
max = 42
unit = "dB"
about = "Gain at 7.58 MHz, code 7"

[[spec]]
name = "idd"
figure = "idd.idd_ma"
max = 2.5
unit = "mA"
corners = ["tt"]
reason = "the specification sets the supply current at the typical corner only"
about = "Supply current, idle"

[[spec]]
name = "noise_stretch"
figure = "noise.vn_in_nv"
max = 6
unit = "nV/rtHz"
stretch = true
about = "Stretch: input-referred noise at 7.58 MHz, code 7"

[[spec]]
name = "gain_mc"
figure = "ac.gain7_db"
min = 38
max = 42
unit = "dB"
samples = 3
about = "Gain at 7.58 MHz, code 7, over 3 mismatch samples"

[[spec]]
name = "model_gain"
figure = "model.gain_err_db"
max = 0.5
unit = "dB"
about = "Model against transistors: |gain difference| at 7.58 MHz, code 7"

[[spec]]
name = "seq_bench"
figure = "seq_tb.failures"
max = 0
corners = ["tt"]
reason = "RTL simulation in Icarus, on which no analog corner bears"
about = "Sequencer self-checking bench: failed checks"

[[spec]]
name = "seq_route"
figure = "seq_flow.route_violations"
max = 0
corners = ["tt"]
reason = "the flow's detailed routing, on which no analog corner bears"
about = "Sequencer routed with no violation"
