* rx_channel: one receive channel, PMUT node in, ADC input out
.subckt rx_channel in out vref code0 code1 code2 vdd vss
Xbias ib_lna ib_tgc ib_buf por vdd vss bias
Xlna in lna_out vref ib_lna por vdd vss lna
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd vss tgc
Xbuf tgc_out out ib_buf vdd vss buf
.ends
