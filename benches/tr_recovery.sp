rousonic tr_recovery: the output's return to idle after a transmit, motional branch open, code 7
.include $ROOT/cells/lna.spice
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* the burst's first edge
.param fire=0.5u
.include $ROOT/benches/lib/pulser.spice

* C0 alone on the column: only the channel's own switching moves the output
Xpmut in 0 open pmut_bvd
Ropen open 0 1T

Xdut in out vref code0 code1 code2 tx vdd 0 rx_channel
.include $ROOT/benches/lib/wiring.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out) v(in) v(tx) v(xdut.in_lv) v(xdut.hold)
tran 0.5n 3u 0 0.5n
let in_lv = v(xdut.in_lv)
let hold = v(xdut.hold)
wrdata tr_recovery.txt v(out) v(in) v(tx) in_lv hold
.endc
.end
