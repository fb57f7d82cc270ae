rousonic model fit, buf: gain, output level and output range of the buffer into the 2 pF adc load
.include $ROOT/benches/lib/supplies.spice

* source: the tgc's closed-loop output, about 230 Ohm at 7.58 MHz and code 7
Vsrc src 0 dc {vref} ac 1
Rsrc src tgc_out 230
* the wiring between blocks, as benches/lib/wiring.spice has it from the strip's extraction
Cw_tgc_out tgc_out 0 9.9f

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

ac dec 40 10k 10G
wrdata buf_ac.txt v(out) v(src)

* output range: the input swept over the supply
let top = @vsupply[dc]
dc vsrc 0 $&top 2m
let vin = v(src)
wrdata buf_dc.txt vin v(out)
.endc
.end
