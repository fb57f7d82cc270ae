rousonic block buf: gain, output level, passband and distortion of the buffer, driven like the tgc output into the 2 pF adc load
.include $ROOT/cells/bias.spice
.include $ROOT/benches/lib/supplies.spice

* source: the tgc's closed-loop output, about 230 Ohm at 7.58 MHz and code 7 (tgc block
* bench, tt); amplitude set for 0.4 Vpp out
.param amplitude=0.2
Vsrc src 0 dc {vref} ac 1 sin({vref} {amplitude} 7.58e6)
Rsrc src tgc_out 230
Cw_tgc_out tgc_out 0 15f

* the buffer on the bias block, into the adc load of supplies.spice
Xbias ib_lna ib_tgc ib_buf por vdd 0 bias
Xbuf tgc_out out ib_buf vdd 0 buf

* bias diodes of the lna and the tgc on the other two outputs
XPlna ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPtgc ib_tgc ib_tgc vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

op
let level = v(out)
echo "out_dc_v = $&level"

ac dec 40 10k 10G
let gain = db(v(out) / v(src))
meas ac gain_db find gain at=7.58e6
let edge = gain[0] - 3
meas ac f_high_hz when gain=$&edge fall=1

* distortion at 0.4 Vpp out (post/thd.py)
let drive = 0.2 / mag(v(out)[0])
alterparam amplitude = $&drive
reset
save v(out)
tran 0.25n 2u 0 0.25n
wrdata thd.txt v(out)
.endc
.end
