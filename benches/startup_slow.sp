rousonic startup_slow: bias core and LNA DC loop after a 100 us supply ramp
.include $ROOT/benches/lib/channel.spice

* source in series with C0, held at 0 V
Vsrc src 0 dc 0

* the reference is up before the supply
.ic v(vref)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ramp = 100u

* final values: the operating point at full supply; the reference current is the ib_lna sink
op
let lna_op = v(xdut.lna_out)
let iref_op = @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
let ramp_end = $&ramp
wrdata startup_op.txt lna_op iref_op ramp_end

* power-up from 0 V over the ramp (post/startup_slow.py)
alterparam powered = 0
alterparam ramp_time = $&ramp
reset
save v(xdut.lna_out) v(xdut.por) v(vdd) @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
tran 10n 130u uic
let lna_out = v(xdut.lna_out)
let iref = @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
let por = v(xdut.por)
let supply = v(vdd)
wrdata startup_slow.txt lna_out iref por supply
.endc
.end
