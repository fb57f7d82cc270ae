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

* spectrum for the datasheet, after the figure so that the figure's run is unchanged
set wr_singlescale
set wr_vecnames
noise v(out) vsrc dec 20 100k 100meg
setplot noise3
wrdata noise_spectrum.txt inoise_spectrum onoise_spectrum
.endc
.end
