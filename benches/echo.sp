rousonic echo: 3-cycle echoes through the PMUT model while tgc_seq steps the code
.include $ROOT/cells/lna.spice
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice

* timing: 40 MHz clock, a code step every 60 clocks (1.5 us); fire at 0.5 us puts code 1
* at 2.06 us and code k at 0.56 + 1.5 k us; each echo starts 0.4 us after its code step
.param fecho=7.58e6
.param aecho=15m
.param tfirst=0.96u
.param tstep=1.5u

* echo: PMUT motional branch driven with equal bursts, then one 10x overload at code 7
.func burst(t0, a) {a * sin(2 * pi * fecho * (time - t0)) * u(time - t0) * u(t0 + 3 / fecho - time)}
Becho drive 0 v = burst(tfirst, aecho) + burst(tfirst + tstep, aecho)
+ + burst(tfirst + 2 * tstep, aecho) + burst(tfirst + 3 * tstep, aecho)
+ + burst(tfirst + 4 * tstep, aecho) + burst(tfirst + 5 * tstep, aecho)
+ + burst(tfirst + 6 * tstep, aecho) + burst(tfirst + 7 * tstep, aecho)
+ + burst(tfirst + 8 * tstep, 10 * aecho)
Xpmut in 0 drive pmut_bvd

* open-circuit reference: the same PMUT model, unloaded
Xpmut_oc oc 0 drive pmut_bvd
Roc oc 0 1T

* receive: tx held low through 100 Ohm
Vtx tx_src 0 dc 0
Rtx tx_src tx 100

Xdut in out vref code0 code1 code2 tx vdd 0 rx_channel
.include $ROOT/benches/lib/wiring.spice

* clock, reset and fire through 100 Ohm with 0.2 ns edges
Vclk clk_src 0 pulse(0 {vdd} 10n 0.2n 0.2n 12.3n 25n)
Vrst rst_src 0 pwl(0 0 100n 0 100.2n {vdd})
Vfire fire_src 0 pwl(0 0 500n 0 500.2n {vdd} 600n {vdd} 600.2n 0)
Rclk clk_src clk 100
Rrst rst_src rst_n 100
Rfire fire_src fire 100
Cclk clk 0 5f
Crst rst_n 0 5f
Cfire fire 0 5f

* tgc_seq in Icarus: n_step = 60
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model sequencer d_cosim simulation="ivlng" sim_args=["tgc_seq.vvp"]
Ain [clk rst_n fire 0 0 vdd vdd vdd vdd 0 0] [dclk drst dfire n7 n6 n5 n4 n3 n2 n1 n0] to_logic
Aseq [dclk drst dfire n7 n6 n5 n4 n3 n2 n1 n0] [dcode2 dcode1 dcode0] sequencer
Aout [dcode2 dcode1 dcode0] [code2_drv code1_drv code0_drv] to_analog
Rcode0 code0_drv code0 100
Rcode1 code1_drv code1 100
Rcode2 code2_drv code2 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell iverilog -g2012 -o tgc_seq.vvp $ROOT/rtl/tgc_seq.sv
save v(out) v(oc) v(code0) v(code1) v(code2) v(xdut.lna_out)
tran 0.5n 18u 0 1n
wrdata echo.txt v(out) v(oc) v(code0) v(code1) v(code2)
.endc
.end
