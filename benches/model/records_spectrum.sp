rousonic model record: long output spectrum at code 7, at 0.4 Vpp and 10 dB over it
.include $ROOT/benches/lib/pmut.spice
.include $ROOT/benches/lib/supplies.spice
.include $ROOT/benches/lib/codes.spice
.include rx_channel_fit.spice

* source in series with C0, motional branch open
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
alterparam code = 7
reset

* drive for 0.4 Vpp at the output by the small-signal gain, then 10 dB more
ac lin 1 7.58e6 7.58e6
let drive = 0.2 / mag(v(out))
let drive_over = drive * 3.16228
let drive_mv = drive * 1e3
echo "drive_04_mv = $&drive_mv"

* 10 us to settle, then 1000 periods of 7.58 MHz. Steps of 0.125 ns: at 0.5 ns the clipping knee's
* time-step error puts even harmonics near -80 dBc into the overdriven record
alterparam amplitude = $&drive
reset
save v(out)
tran 0.125n 141.93u 0 0.125n
wrdata records_spectrum_04.txt v(out)
alterparam amplitude = $&ac1.drive_over
reset
save v(out)
tran 0.125n 141.93u 0 0.125n
wrdata records_spectrum_over.txt v(out)
.endc
.end
