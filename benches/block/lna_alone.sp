rousonic block lna alone: gain and noise of the lna fed through C0, bench bias and tgc input load
.include $ROOT/cells/lna.spice
.include $ROOT/cells/lna_in.spice
.include $ROOT/cells/lna_core.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice

* source in series with C0, motional branch open
Vsrc src 0 dc 0 ac 1
Xpmut in_lv src open pmut_bvd
Ropen open 0 1T

* the bias block's 10 uA sink, with the output resistance of its long sink (about 20 MOhm)
Iib ib 0 10u
Rib ib 0 20meg

* the core's reset (the lna's hold port) released
Vhold hold_src 0 dc 0
Rhold hold_src hold 100

* the bench supplies' ADC load has no driver here
Radc out 0 1meg

* next stage: the tgc's + input gate, partly bootstrapped by its loop, and 100 um of wire
Cload lna_out 0 100f

Xlna in_lv lna_out vref ib hold vdd 0 lna

* the wiring estimate of the in_lv pin, bench side
Cw_in in_lv 0 20f

.control
set num_threads=1
ac dec 40 10k 1G
let gain = db(v(lna_out) / v(src))
meas ac gain_db find gain at=7.58e6
let level = vecmax(gain) - 3
meas ac f_low when gain=$&level rise=1
meas ac f_high when gain=$&level fall=last
let f_low_mhz = f_low / 1e6
let f_high_mhz = f_high / 1e6
echo "f_low_mhz = $&f_low_mhz"
echo "f_high_mhz = $&f_high_mhz"
noise v(lna_out) vsrc lin 2 7.58e6 7.59e6
setplot previous
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"
.endc
.end
