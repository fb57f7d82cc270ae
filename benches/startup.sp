rousonic startup: bias core and LNA DC loop after a 1 us supply ramp
.include $ROOT/benches/lib/channel_metered.spice

* source in series with C0, held at 0 V
Vsrc src 0 dc 0

* the reference is up before the supply
.ic v(vref)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* final values: the operating point at full supply; the reference current is the ib_lna
* sink's, read through the fixture's 0 V source
op
let lna_op = v(xdut.lna_out)
let iref_op = i(v.xdut.vib_lna)
wrdata startup_op.txt lna_op iref_op

* power-up from 0 V
alterparam powered = 0
reset
save v(xdut.lna_out) i(v.xdut.vib_lna)
tran 2n 15u uic
let lna_out = v(xdut.lna_out)
let iref = i(v.xdut.vib_lna)
wrdata startup.txt lna_out iref
.endc
.end
