rousonic block bias: output currents, supply sensitivity, start-up and por release of the bias block, loaded by the three blocks
.include $ROOT/cells/lna.spice
* the blocks that lna.spice and the fixture instantiate, for configurations that list only the
* bias block (signoff drops a listed cell's own copy)
.include $ROOT/cells/lna_in.spice
.include $ROOT/cells/lna_core.spice
.include $ROOT/cells/tgc.spice
.include $ROOT/cells/buf.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* source in series with C0, held at 0 V
Vsrc src 0 dc 0
Xpmut in src open pmut_bvd
Ropen open 0 1T

* the bias block and the blocks it feeds, wired as in rx_channel; its own supply current
* is read through Vbias, and each output current through a 0 V source between its sink and
* the block it feeds, so that no line reads a device by its instance name, which the bias
* block's extraction renumbers and splits into fingers
Vbias vdd vdd_bias dc 0
Xbias ib_lna_sink ib_tgc_sink ib_buf_sink por vdd_bias 0 bias
Vib_lna ib_lna ib_lna_sink dc 0
Vib_tgc ib_tgc ib_tgc_sink dc 0
Vib_buf ib_buf ib_buf_sink dc 0
Xlna in lna_out vref ib_lna por vdd 0 lna
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd 0 tgc
Xbuf tgc_out out ib_buf vdd 0 buf
* the wiring between blocks, as benches/lib/wiring.spice has it from the strip's extraction
Cw_in in 0 7.6f
Cw_lna_out lna_out 0 8.3f
Cw_tgc_out tgc_out 0 9.9f
Cw_por por 0 32.8f

* the reference is up before the supply
.ic v(vref)={vref}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* output currents at the corner's supply, each into its sink
op
let ib_lna = i(vib_lna)
let ib_tgc = i(vib_tgc)
let ib_buf = i(vib_buf)
let ib_lna_ua = ib_lna * 1e6
let ib_tgc_ua = ib_tgc * 1e6
let ib_buf_ua = ib_buf * 1e6
let idd_bias_ua = i(vbias) * 1e6
let por_v = v(por)
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_tgc_ua = $&ib_tgc_ua"
echo "ib_buf_ua = $&ib_buf_ua"
echo "idd_bias_ua = $&idd_bias_ua"
echo "por_idle_v = $&por_v"
let lna_op = v(lna_out)
let iref_op = ib_lna
wrdata startup_op.txt lna_op iref_op

* supply sensitivity: change over 1.62 to 1.98 V, in % of the value at the corner's supply
dc vsupply 1.62 1.98 0.36
let lna_sweep = i(vib_lna)
let tgc_sweep = i(vib_tgc)
let buf_sweep = i(vib_buf)
let lna_pct = 100 * (lna_sweep[1] - lna_sweep[0]) / op1.ib_lna
let tgc_pct = 100 * (tgc_sweep[1] - tgc_sweep[0]) / op1.ib_tgc
let buf_pct = 100 * (buf_sweep[1] - buf_sweep[0]) / op1.ib_buf
echo "ib_lna_supply_pct = $&lna_pct"
echo "ib_tgc_supply_pct = $&tgc_pct"
echo "ib_buf_supply_pct = $&buf_pct"

* power-up from 0 V in 1 us (post/startup.py); por released where it falls through vdd/2
alterparam powered = 0
reset
save v(lna_out) v(por) v(vdd) i(vib_lna)
tran 2n 8u uic
let lna_out = v(lna_out)
let iref = i(vib_lna)
wrdata startup.txt lna_out iref
let por_high = v(por) gt v(vdd) / 2
let last = length(por_high) - 1
if por_high[last] > 0
  echo "por is still high at the end of the record"
else
  let por_release_us = vecmax(time * por_high) * 1e6
  echo "por_release_us = $&por_release_us"
end
.endc
.end
