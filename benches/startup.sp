rousonic startup: bias core and LNA DC loop after a 1 us supply ramp
.include $ROOT/benches/lib/channel.spice

* source in series with C0, held at 0 V
Vsrc src 0 dc 0

* the reference is up before the supply
.ic v(vref)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final values: the operating point at full supply; the reference current is the ib_lna sink
op
let lna_op = v(xdut.lna_out)
let iref_op = @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
wrdata startup_op.txt lna_op iref_op

* power-up from 0 V
alterparam powered = 0
reset
save v(xdut.lna_out) @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
tran 2n 15u uic
let lna_out = v(xdut.lna_out)
let iref = @m.xdut.xbias.xmo1.msky130_fd_pr__nfet_01v8[id]
wrdata startup.txt lna_out iref
.endc
.end
