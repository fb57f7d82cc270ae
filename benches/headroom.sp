rousonic headroom: saturation margin of every stacked device with the near echo at code 0
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open; amplitude set for 0.11 V at the LNA output
.param amplitude=10m
Vsrc src 0 dc 0 ac 1 sin(0 {amplitude} 7.58e6)

* the stacked devices' vds and vdsat are saved by benches/post/headroom.py

* the LNA output, for the near echo's swing
.save v(xdut.lna_out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alterparam code = 0
reset

* tap switch on-resistance at the operating point (R1); gds_tap, the code-0 switch's
* conductance summed over its fingers, is put in by benches/post/headroom.py
op
let ron = 1 / gds_tap
echo "ron_tap_ohm = $&ron"

ac lin 1 7.58e6 7.58e6
let drive = 0.11 / mag(v(xdut.lna_out))
alterparam amplitude = $&drive
reset
tran 0.25n 3u 0 0.25n
wrdata headroom.txt all
.endc
.end
