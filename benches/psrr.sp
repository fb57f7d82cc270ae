rousonic psrr: supply ripple at 7.58 MHz reaching the output, code 7 and code 0
.include $ROOT/benches/lib/channel.spice

* signal: the source behind C0, as in the ac bench; ripple: 1 V AC on the supply source,
* before its 0.5 Ohm. In the ripple runs the input and the reference (50 Ohm, 100 nF at the pin)
* are quiet.
.param signal_ac=1
Vsrc src 0 dc 0 ac {signal_ac}

.control
set num_threads=1
foreach k 7 0
  alterparam code = $k
  * the channel's gain from the source
  alterparam signal_ac = 1
  alterparam ripple_ac = 0
  reset
  ac lin 1 7.58e6 7.58e6
  let gain = db(v(out) / v(src))
  echo "gain{$k}_db = $&gain"
  set signal_db = $&gain
  * the supply's gain to the output, from the vdd pin (negative: the ripple is attenuated)
  alterparam signal_ac = 0
  alterparam ripple_ac = 1
  reset
  ac lin 1 7.58e6 7.58e6
  let supply = db(v(out) / v(vdd))
  echo "supply_gain{$k}_db = $&supply"
  * rejection referred to the input: the signal's gain over the supply's
  let rejection = $signal_db - supply
  echo "psrr{$k}_db = $&rejection"
end
.endc
.end
