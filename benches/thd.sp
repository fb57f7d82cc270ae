rousonic thd: distortion at 0.4 Vpp output, 7.58 MHz, code 7
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open; amplitude set for 0.4 Vpp out
.param amplitude=2m
Vsrc src 0 dc 0 ac 1 sin(0 {amplitude} 7.58e6)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 1 7.58e6 7.58e6
let drive = 0.2 / mag(v(out))
alterparam amplitude = $&drive
reset
tran 0.25n 4u 0 0.25n
wrdata thd.txt v(out)
.endc
.end
