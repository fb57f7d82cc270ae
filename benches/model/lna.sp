rousonic model fit, lna: gain and input impedance through C0, loaded by the tgc
.include $ROOT/cells/lna.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* source in series with C0, motional branch open
Vsrc src 0 dc 0 ac 1
Xpmut in src open pmut_bvd
Ropen open 0 1T

* the lna between the bias block and its next stage, wired as in rx_channel
Xbias ib_lna ib_tgc ib_buf por vdd 0 bias
Xlna in lna_out vref ib_lna por vdd 0 lna
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd 0 tgc
Xbuf tgc_out out ib_buf vdd 0 buf
* the wiring between blocks, as benches/lib/wiring.spice has it from the strip's extraction
Cw_in in 0 7.6f
Cw_lna_out lna_out 0 8.3f
Cw_tgc_out tgc_out 0 9.9f
Cw_por por 0 32.8f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* gain, and the current the source delivers into C0
ac dec 40 10k 1G
let isrc = -i(vsrc)
wrdata lna.txt v(lna_out) v(src) isrc
.endc
.end
