rousonic lna_loop: LNA loop gain in the channel, from its output impedance
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open, at AC ground
Vsrc src 0 dc 0

* test current into the OTA output
Iprobe 0 xdut.lna_out dc 0 ac 1

* loop kill: with kill=1 the + input (vref) follows inn in AC, so the OTA's differential
* input is held at zero; the 1 F coupling leaves every DC level alone, and with kill=0 only
* 1 fF is left on the pin
.param kill=0
Ekill kill_node 0 xdut.xlna.inn 0 {kill}
Ckill kill_node vref {1f + kill}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 10k 2G
let probe = v(xdut.lna_out)
wrdata lna_closed.txt probe
alterparam kill = 1
reset
ac dec 40 10k 2G
let probe = v(xdut.lna_out)
wrdata lna_killed.txt probe
.endc
.end
