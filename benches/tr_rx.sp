rousonic tr_rx: receive with the idle pulser on the column, code 7: gain, noise and in_lv's level
.include $ROOT/benches/lib/channel.spice

* the pulser idle: high impedance with 1 pF to ground
Cpulse in 0 1p

* source in series with C0, motional branch open
Vsrc src 0 dc 0 ac 1

.control
set num_threads=1
op
let level = abs(v(xdut.in_lv)) * 1e3
echo "in_lv_dc_mv = $&level"

ac lin 1 7.58e6 7.58e6
let gain = db(v(out) / v(src))
echo "gain7_db = $&gain"

noise v(out) vsrc lin 2 7.58e6 7.59e6
setplot noise1
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"
.endc
.end
