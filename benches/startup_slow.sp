rousonic startup_slow: bias core and LNA DC loop after a 100 us supply ramp
.include $ROOT/benches/lib/channel_metered.spice

* source in series with C0, held at 0 V
Vsrc src 0 dc 0

* the reference is up before the supply
.ic v(vref)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let ramp = 100u

* final values: the operating point at full supply; the reference current is the ib_lna
* sink's, read through the fixture's 0 V source
op
let lna_op = v(xdut.lna_out)
let iref_op = i(v.xdut.vib_lna)
let ramp_end = $&ramp
wrdata startup_op.txt lna_op iref_op ramp_end

* power-up from 0 V over the ramp (post/startup_slow.py)
alterparam powered = 0
alterparam ramp_time = $&ramp
reset
save v(xdut.lna_out) v(xdut.por) v(vdd) i(v.xdut.vib_lna)
tran 10n 130u uic
let lna_out = v(xdut.lna_out)
let iref = i(v.xdut.vib_lna)
let por = v(xdut.por)
let supply = v(vdd)
wrdata startup_slow.txt lna_out iref por supply
.endc
.end
