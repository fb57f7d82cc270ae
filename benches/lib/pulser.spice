* the pulser on the column (bench side, not IP): a unipolar 0 / vpulse square burst of three
* cycles at fpulse with 10 ns edges, through 20 Ohm onto in, pulled down between its pulses, and
* high impedance with 1 pF to ground while its enable is low. tx, the enable as the system gives
* it to rx_channel, rises 20 ns before the first edge (at fire) and falls 20 ns after the last;
* transmit=0 leaves the pulser idle on the column and tx low.
.param fpulse=7.58e6 vpulse=10 tedge=10n transmit=1
.param tperiod={1/fpulse}
.param ton={fire - 20n}
.param toff={fire + 2.5 * tperiod + tedge + 20n}

* burst: three rising edges at fire + k tperiod, each falling half a period later
Vpulse pulse 0 pwl(0 0 {fire} 0 {fire + tedge} {vpulse * transmit}
+ {fire + tperiod / 2} {vpulse * transmit} {fire + tperiod / 2 + tedge} 0
+ {fire + tperiod} 0 {fire + tperiod + tedge} {vpulse * transmit}
+ {fire + 1.5 * tperiod} {vpulse * transmit} {fire + 1.5 * tperiod + tedge} 0
+ {fire + 2 * tperiod} 0 {fire + 2 * tperiod + tedge} {vpulse * transmit}
+ {fire + 2.5 * tperiod} {vpulse * transmit} {fire + 2.5 * tperiod + tedge} 0)
Rpulse pulse pulse_out 20
Spulse pulse_out in enable 0 pulser_enable
.model pulser_enable sw(vt=0.5 vh=0.1 ron=1m roff=1e12)
Cpulse in 0 1p

* enable and tx, 1 ns edges; tx through 100 Ohm as the code pins
Venable enable 0 pwl(0 0 {ton - 1n} 0 {ton} {transmit} {toff} {transmit} {toff + 1n} 0)
Vtx tx_src 0 pwl(0 0 {ton - 1n} 0 {ton} {vdd * transmit} {toff} {vdd * transmit} {toff + 1n} 0)
Rtx tx_src tx 100
