rousonic ac: gain against code, steps, range and passband
.include $ROOT/benches/lib/channel.spice

* source in series with C0, motional branch open
Vsrc src 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach k 0 1 2 3 4 5 6 7
  alterparam code = $k
  reset
  ac dec 40 10k 1G
  wrdata ac_code{$k}.txt v(out) v(src)
end
.endc
.end
