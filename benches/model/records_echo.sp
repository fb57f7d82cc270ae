rousonic model record: echoes from 1 to 5 mm of liquid while tgc_seq steps the code
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include rx_channel_fit.spice

* reflectors at eight depths from 1 to 5 mm, one a code: round trip 2d/c at 1500 m/s, so
* 0.762 us apart from 1.333 us; amplitude falls 14 dB from the near to the far one
.param fecho=7.58e6
.param sound=1500
.param near=1m far=5m
.param anear=50m
.param loss_db=14
.func depth(k) {near + k * (far - near) / 7}
.func arrival(k) {2 * depth(k) / sound}
.func amplitude(k) {anear * 10 ** (-loss_db / 20 * ln(depth(k) / near) / ln(far / near))}
.func burst(t0, a) {a * sin(2 * pi * fecho * (time - t0)) * u(time - t0) * u(t0 + 3 / fecho - time)}
Becho drive 0 v = burst(arrival(0), amplitude(0)) + burst(arrival(1), amplitude(1))
+ + burst(arrival(2), amplitude(2)) + burst(arrival(3), amplitude(3))
+ + burst(arrival(4), amplitude(4)) + burst(arrival(5), amplitude(5))
+ + burst(arrival(6), amplitude(6)) + burst(arrival(7), amplitude(7))
Xpmut in 0 drive pmut_bvd

* open-circuit reference: the same PMUT model, unloaded
Xpmut_oc oc 0 drive pmut_bvd
Roc oc 0 1T

Ndut in out vref code0 code1 code2 vdd 0 rx_channel_fit

* clock, reset and fire through 100 Ohm with 0.2 ns edges; fire 1.16 us after the transmit
* puts each code step 0.13 to 0.21 us ahead of its echo and the next one 0.55 us or more after it
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 12.3n 25n)
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Vfire fire_src 0 pwl(0 0 1160n 0 1160.2n {vdd} 1260n {vdd} 1260.2n 0)
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Rfire fire_src fire 100
Cclk clk 0 5f
Crst rst_n 0 5f
Cfire fire 0 5f

* tgc_seq in Icarus: n_step = 30, 0.75 us a step against 0.762 us between echoes
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model sequencer d_cosim simulation="ivlng" sim_args=["tgc_seq.vvp"]
Ain [clk rst_n fire 0 0 0 vdd vdd vdd vdd 0] [dclk drst dfire n7 n6 n5 n4 n3 n2 n1 n0] to_logic
Aseq [dclk drst dfire n7 n6 n5 n4 n3 n2 n1 n0] [dcode2 dcode1 dcode0] sequencer
Aout [dcode2 dcode1 dcode0] [code2_drv code1_drv code0_drv] to_analog
Rcode0 code0_drv code0 100
Rcode1 code1_drv code1 100
Rcode2 code2_drv code2 100

.control
pre_osdi $ROOT/build/model/rx_channel.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
shell iverilog -g2012 -o tgc_seq.vvp $ROOT/rtl/tgc_seq.sv
save v(out) v(oc) v(code0) v(code1) v(code2)
tran 0.5n 8u 0 0.5n
wrdata records_echo.txt v(out) v(oc) v(code0) v(code1) v(code2)
.endc
.end
