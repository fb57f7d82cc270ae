rousonic model fit, tgc: gain at every code, driven like the lna output and loaded by the buffer
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* source: the lna's closed-loop output, near 2.8 kOhm at 7.58 MHz
Vsrc src 0 dc {vref} ac 1
Rsrc src lna_out 2.8k noisy=0
* the wiring between blocks, as benches/lib/wiring.spice has it from the strip's extraction
Cw_lna_out lna_out 0 8.3f

* the tgc between the bias block and the buffer, wired as in rx_channel
Xbias ib_lna ib_tgc ib_buf por vdd 0 bias
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd 0 tgc
Xbuf tgc_out out ib_buf vdd 0 buf
Cw_tgc_out tgc_out 0 9.9f

* the lna's bias diode on ib_lna, as in lna_core
XPlna ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac dec 40 10k 1G
  wrdata tgc_code{$k}.txt v(tgc_out) v(src)
end
.endc
.end
