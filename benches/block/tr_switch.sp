rousonic block tr_switch: series switch on-resistance, ring and gap timers
.include $ROOT/cells/tr_switch.spice

Vsupply vdd_src 0 dc {vdd}
Rsupply vdd_src vdd 0.5

* tx high from 0.1 to 0.6 us through 100 Ohm with 1 ns edges; por released
Vtx tx_src 0 pwl(0 0 100n 0 101n {vdd} 600n {vdd} 601n 0)
Rtx tx_src tx 100
Vpor por_src 0 dc 0
Rpor por_src por 100

* 10 mV across the series switch, in_lv held at vss
Vin in 0 dc 10m
Vlv in_lv 0 dc 0

* the lna core's reset input
Chold hold 0 10f

Xdut in in_lv tx por hold vdd 0 tr_switch

.control
set num_threads=1
op
let ron = -10m / i(vin)
echo "ron_ohm = $&ron"

tran 0.2n 1.5u 0 0.2n
meas tran t_tx_fall when v(tx)={vdd/2} fall=1
meas tran t_sh_fall when v(xdut.sh)={vdd/2} fall=1
meas tran t_hold_fall when v(hold)={vdd/2} fall=1
let t_ring = (t_sh_fall - t_tx_fall) * 1e9
let t_gap = (t_hold_fall - t_sh_fall) * 1e9
echo "t_ring_ns = $&t_ring"
echo "t_gap_ns = $&t_gap"
.endc
.end
