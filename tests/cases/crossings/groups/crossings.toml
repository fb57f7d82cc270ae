# groups run at different crossings: the block and channel benches at tt and ss_cold, the noise
# bench at tt alone, the switch at tt and at tt_cold, ss_cold and ss_cold_rc_low
include = "tests/cases/crossings/limits.toml"
name = "crossings"

[[corner]]
name = "tt_cold"
process = "tt"
vdd = 1.8
temp = 0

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

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "tr_switch"
deck = "benches/block/tr_switch.sp"

[[spec]]
name = "noise"
figure = "noise.vn_in_nv"
max = 10
unit = "nV/rtHz"
about = "Input-referred noise at 7.58 MHz, code 7"

[[spec]]
name = "block_lna_f_high"
figure = "lna.f_high_hz"
min = 45e6
unit = "Hz"
about = "LNA upper -3 dB point through C0"

[[spec]]
name = "tr_t_ring"
figure = "tr_switch.t_ring_ns"
min = 250
max = 350
unit = "ns"
about = "Ring time: from tx's fall to the shunt's gate at vdd / 2"
