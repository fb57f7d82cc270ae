rousonic strip: code-7 gain and input-referred noise at 7.58 MHz on the strip's own flat extraction
* the channel on its bench without the fixture's wiring estimates (benches/lib/wiring.spice):
* the strip's extraction holds the wires between its blocks
.include $ROOT/benches/lib/fixture.spice
Xdut in out vref code0 code1 code2 tx vdd 0 rx_channel

* source in series with C0, motional branch open; code 7 (codes.spice's default)
Vsrc src 0 dc 0 ac 1

.control
set num_threads=1
ac lin 1 7.58e6 7.58e6
let gain7 = db(v(out) / v(src))
echo "gain7_db = $&gain7"
noise v(out) vsrc lin 2 7.58e6 7.59e6
setplot noise1
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"
.endc
.end
