rousonic idd: idle supply current after power-up
.include $ROOT/cells/lna.spice
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* source in series with C0, held at 0 V
Vsrc src 0 dc 0
Xpmut in src open pmut_bvd
Ropen open 0 1T

Xdut in out vref code0 code1 code2 vdd 0 rx_channel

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
