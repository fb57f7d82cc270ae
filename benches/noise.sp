rousonic noise: input-referred noise at 7.58 MHz, code 7
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open
Vsrc src 0 dc 0 ac 1

.control
set num_threads=1
noise v(out) vsrc lin 2 7.58e6 7.59e6
setplot noise1
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"
.endc
.end
