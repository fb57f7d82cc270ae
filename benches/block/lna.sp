rousonic block lna: gain, passband, noise and loop margin of the lna, fed through C0 and loaded by the tgc
.include $ROOT/cells/lna.spice
.include $ROOT/cells/lna_in.spice
.include $ROOT/cells/lna_core.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* source in series with C0, motional branch open
.param source_ac=1
Vsrc src 0 dc 0 ac {source_ac}
Xpmut in src open pmut_bvd
Ropen open 0 1T

* the lna between the bias block and its next stage, wired as in rx_channel
Xbias ib_lna ib_tgc ib_buf por vdd 0 bias
Xlna in lna_out vref ib_lna por vdd 0 lna
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd 0 tgc
Xbuf tgc_out out ib_buf vdd 0 buf
Cw_lna_out lna_out 0 15f
Cw_tgc_out tgc_out 0 15f
* the wiring estimate of the in pin, bench side
Cw_in in 0 20f

* loop probe: 1 A into the lna output; kill=1 makes vref follow inn in AC, so the ota's
* differential input is held at zero while every DC level stays put
.param probe_ac=0 kill=0
Iprobe 0 lna_out dc 0 ac {probe_ac}
Ekill kill_node 0 xlna.inn 0 {kill}
Ckill kill_node vref {1f + kill}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain and passband through C0
ac dec 40 10k 1G
let gain = db(v(lna_out) / v(src))
meas ac gain_db find gain at=7.58e6
let level = vecmax(gain) - 3
meas ac f_low_hz when gain=$&level rise=1
meas ac f_high_hz when gain=$&level fall=last

* input-referred noise at 7.58 MHz, referred to the source behind C0
noise v(lna_out) vsrc lin 2 7.58e6 7.59e6
setplot previous
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"

* loop gain from the output impedance, closed and killed (post/loop.py lna)
alterparam source_ac = 0
alterparam probe_ac = 1
reset
ac dec 40 10k 2G
let probe = v(lna_out)
let zout = mag(probe)
meas ac zout_ohm find zout at=7.58e6
wrdata lna_closed.txt probe
alterparam kill = 1
reset
ac dec 40 10k 2G
let probe = v(lna_out)
wrdata lna_killed.txt probe
.endc
.end
