rousonic idd: idle supply current after power-up
.include $ROOT/benches/lib/channel.spice

* source in series with C0, held at 0 V
Vsrc src 0 dc 0

* the reference is up before the supply
.ic v(vref)={vref}

.control
set num_threads=1
alterparam powered = 0
reset
tran 2n 12u uic
meas tran supply avg i(vsupply) from=10u to=12u
let idd = -supply * 1e3
echo "idd_ma = $&idd"
.endc
.end
