* bench supplies around rx_channel: supply, reference, ADC load

* supply through 0.5 Ohm; powered=0 ramps it from 0 V in ramp_time; ripple_ac=1 puts a 1 V
* AC ripple on it (the psrr bench)
.param powered=1 ramp_time=1u ripple_ac=0
Vsupply vdd_src 0 dc {vdd} ac {ripple_ac} pwl(0 {vdd*powered} {ramp_time} {vdd})
Rsupply vdd_src vdd 0.5

* reference: 1.0 V through 50 Ohm, 100 nF off-chip decoupling at the pin
Vref_src vref_src 0 dc {vref}
Rref vref_src vref 50
Cref vref 0 100n

* ADC input
Cadc out 0 2p
