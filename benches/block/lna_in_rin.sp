rousonic block lna_in: input bias resistance from in_lv to vss at 0 V across, from a 1 mV DC step with inn held
.include $ROOT/cells/lna_in.spice

* the supply, as the bench supplies give it (0.5 Ohm)
Vsupply vdd_src 0 dc {vdd}
Rsupply vdd_src vdd 0.5

* in_lv stepped from 0 to 1 mV about vss; inn held at 0 V, so Cin carries no current at DC
Vin in_lv 0 dc 0
Vinn inn 0 dc 0

Xin in_lv inn vdd 0 lna_in

.control
set num_threads=1
dc vin 0 1m 1m
* the source's current runs into its + node: the string draws -i(vin)
let rin = 1m / (i(vin)[0] - i(vin)[1]) / 1e6
let vg = v(xin.vg)[0] * 1e3
let feed = -i(vsupply)[0] * 1e6
echo "rin_mohm = $&rin"
echo "vg_mv = $&vg"
echo "feed_ua = $&feed"
.endc
.end
