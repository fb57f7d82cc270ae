# one crossing of the passives against the transistors, a block bench and a channel bench
include = "tests/cases/crossings/limits.toml"
name = "crossings"

[[corner]]
name = "ss_cold_rc_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[bench]]
name = "lna"
deck = "benches/block/lna.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[spec]]
name = "block_lna_f_high"
figure = "lna.f_high_hz"
min = 45e6
unit = "Hz"
about = "LNA upper -3 dB point through C0"
