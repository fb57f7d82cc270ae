rousonic model: the channel's verilog-a model on the channel's bench, with its fitted parameters
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice
.include rx_channel_fit.spice

* source in series with C0, motional branch open; amplitude 100 mV drives code 7 into clipping
.param amplitude=0
Vsrc src 0 dc 0 ac 1 sin(0 {amplitude} 7.58e6)
Xpmut in src open pmut_bvd
Ropen open 0 1T

Ndut in out vref code0 code1 code2 vdd 0 rx_channel_fit

.control
pre_osdi $ROOT/build/model/rx_channel.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac dec 40 10k 1G
  wrdata model_code{$k}.txt v(out) v(src)
end

* input-referred noise at 7.58 MHz, code 7
noise v(out) vsrc lin 2 7.58e6 7.59e6
setplot previous
let vn = inoise_spectrum[0] * 1e9
echo "vn_in_nv = $&vn"

* output range at code 7
alterparam amplitude = 0.1
reset
tran 0.5n 2u 0 0.5n
wrdata model_clip.txt v(out)
.endc
.end
