rousonic block tgc: gain at every code, steps, range, passband and noise of the tgc, driven like the lna output and loaded by the buffer
.include $ROOT/cells/bias.spice
.include $ROOT/cells/buf.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* source: the lna's closed-loop output, near 1/(beta gm) = 2.8 kOhm at 7.58 MHz (lna block
* bench, tt); noiseless, since that impedance carries the lna's own noise
.param source_ac=1
Vsrc src 0 dc {vref} ac {source_ac}
Rsrc src lna_out 2.8k noisy=0
Cw_lna_out lna_out 0 15f

* the tgc between the bias block and the buffer, wired as in rx_channel
Xbias ib_lna ib_tgc ib_buf por vdd 0 bias
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd 0 tgc
Xbuf tgc_out out ib_buf vdd 0 buf
Cw_tgc_out tgc_out 0 15f

* the lna's bias diode on ib_lna, as in lna_core
XPlna ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* output impedance probe
.param probe_ac=0
Iprobe 0 tgc_out dc 0 ac {probe_ac}

.control
set num_threads=1

* gain at every code, referred to the source
let gains = vector(8)
let edges = vector(8)
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac dec 40 10k 1G
  let gain = db(v(tgc_out) / v(src))
  meas ac gain{$k}_db find gain at=7.58e6
  let level = gain[0] - 3
  meas ac f_high{$k}_hz when gain=$&level fall=1
  let gains[$k] = gain{$k}_db
  let edges[$k] = f_high{$k}_hz
end

let steps = gains[1,7] - gains[0,6]
let step_min = vecmin(steps)
let step_max = vecmax(steps)
let range = gains[7] - gains[0]
let f_high_min = vecmin(edges) / 1e6
echo "step_min_db = $&step_min"
echo "step_max_db = $&step_max"
echo "range_db = $&range"
echo "f_high_min_mhz = $&f_high_min"

* input-referred noise at 7.58 MHz, code 7
noise v(tgc_out) vsrc lin 2 7.58e6 7.59e6
setplot previous
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"

* output impedance at code 7, which drives the buffer
alterparam source_ac = 0
alterparam probe_ac = 1
reset
ac lin 1 7.58e6 7.58e6
let zout = mag(v(tgc_out))
echo "zout_ohm = $&zout"
.endc
.end
