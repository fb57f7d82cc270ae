rousonic tgc_loop: TGC loop gain in the channel at every code, from its output impedance
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open, at AC ground
Vsrc src 0 dc 0

* test current into the OTA output
Iprobe 0 xdut.tgc_out dc 0 ac 1

* loop kill: with kill=1 the + input (the LNA output) follows the - input in AC, so the
* OTA's differential input is held at zero; with kill=0 the LNA drives it alone (1 fF left on
* the net), and the 1 F coupling leaves every DC level alone
.param kill=0
Ekill kill_node 0 xdut.xtgc.inm 0 {kill}
Ckill kill_node xdut.lna_out {1f + kill}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  alterparam kill = 0
  reset
  ac dec 40 10k 2G
  let probe = v(xdut.tgc_out)
  wrdata code{$k}_closed.txt probe
  alterparam kill = 1
  reset
  ac dec 40 10k 2G
  let probe = v(xdut.tgc_out)
  wrdata code{$k}_killed.txt probe
end
.endc
.end
