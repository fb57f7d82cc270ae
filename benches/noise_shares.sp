rousonic noise_shares: each device's part of the output noise at 7.58 MHz, code 7
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open, as in the noise bench
Vsrc src 0 dc 0 ac 1

* the groups and their shares are taken by benches/post/noise_shares.py
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* one point a summary keeps each device's contribution in the plot
noise v(out) vsrc lin 2 7.58e6 7.59e6 1
setplot noise1
wrdata noise_shares.txt all
.endc
.end
