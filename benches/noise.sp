rousonic noise: input-referred noise at 7.58 MHz, code 7
.include $ROOT/cells/lna.spice
.include $ROOT/cells/rx_channel.spice
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice

* source in series with C0, motional branch open
Vsrc src 0 dc 0 ac 1
Xpmut in src open pmut_bvd
Ropen open 0 1T

Xdut in out vref code0 code1 code2 vdd 0 rx_channel

.control
set num_threads=1
noise v(out) vsrc lin 2 7.58e6 7.59e6
setplot noise1
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"
.endc
.end
