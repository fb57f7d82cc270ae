rousonic model fit, channel: gain and input-referred noise of the transistor channel at code 7
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open
Vsrc src 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code = 7
reset

ac dec 40 10k 1G
wrdata channel_ac.txt v(out) v(src)

* noise against frequency, then at 7.58 MHz itself
noise v(out) vsrc dec 10 100k 100meg
setplot previous
wrdata channel_noise.txt inoise_spectrum
noise v(out) vsrc lin 2 7.58e6 7.59e6
setplot previous
wrdata channel_noise_f0.txt inoise_spectrum
.endc
.end
