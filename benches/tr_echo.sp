rousonic tr_echo: a transmit through the whole PMUT model and echoes 1.35 and 2.70 us after it, code 0
.include $ROOT/cells/lna.spice
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* the burst's first edge (benches/post/tr.py takes the same time)
.param fire=0.5u
.include $ROOT/benches/lib/pulser.spice

* echoes: 3-cycle bursts on the motional branch, which the pulser drives too, so that the
* transducer rings after the transmit
.param fecho=7.58e6
.param aecho=15m
.func burst(t0, a) {a * sin(2 * pi * fecho * (time - t0)) * u(time - t0) * u(t0 + 3 / fecho - time)}
Becho drive 0 v = burst(fire + 1.35u, aecho) + burst(fire + 2.70u, aecho)
Xpmut in 0 drive pmut_bvd

Xdut in out vref code0 code1 code2 tx vdd 0 rx_channel
.include $ROOT/benches/lib/wiring.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code = 0
reset
* with the transmit, then the same echoes with the pulser idle
save v(out) v(in) v(tx) v(xdut.in_lv) v(xdut.hold) v(xdut.xtr.sh)
tran 0.5n 3.9u 0 0.5n
let in_lv = v(xdut.in_lv)
let hold = v(xdut.hold)
let sh = v(xdut.xtr.sh)
wrdata tr_transmit.txt v(out) v(in) v(tx) in_lv hold sh
alterparam transmit = 0
reset
save v(out) v(in) v(tx) v(xdut.in_lv) v(xdut.hold) v(xdut.xtr.sh)
tran 0.5n 3.9u 0 0.5n
let in_lv = v(xdut.in_lv)
let hold = v(xdut.hold)
let sh = v(xdut.xtr.sh)
wrdata tr_quiet.txt v(out) v(in) v(tx) in_lv hold sh
.endc
.end
