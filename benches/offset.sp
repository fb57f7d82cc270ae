rousonic offset: output DC offset at code 7 and code 0, untrimmed, from the operating point
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open, at DC ground
Vsrc src 0 dc 0

.control
set num_threads=1
alterparam code = 0
reset
op
let offset0 = (v(xdut.tgc_out) - v(vref)) * 1e3
echo "offset0_mv = $&offset0"
alterparam code = 7
reset
op
let offset7 = (v(xdut.tgc_out) - v(vref)) * 1e3
let lna = (v(xdut.lna_out) - v(vref)) * 1e3
echo "offset_mv = $&offset7"
echo "lna_offset_mv = $&lna"
.endc
.end
