# a small specification: two locked corners, a channel row, a mismatch row, a row of a bench not run
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "ac.gain7_db"
min = 38
max = 42
unit = "dB"
about = "Gain at 7.58 MHz, code 7"

[[spec]]
name = "gain_mc"
figure = "ac.gain7_db"
min = 38
max = 42
unit = "dB"
samples = 2
about = "Gain at 7.58 MHz, code 7, over 2 mismatch samples"

[[spec]]
name = "idd"
figure = "idd.idd_ma"
max = 2.5
unit = "mA"
corners = ["tt"]
reason = "the typical corner only"
about = "Supply current, idle"
