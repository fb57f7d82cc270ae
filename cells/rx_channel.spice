* rx_channel: one receive channel, PMUT column in, ADC input out; tx high while the pulser drives the column
.subckt rx_channel in out vref code0 code1 code2 tx vdd vss
Xbias ib_lna ib_tgc ib_buf por vdd vss bias
Xtr in in_lv tx por hold vdd vss tr_switch
Xlna in_lv lna_out vref ib_lna hold vdd vss lna
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd vss tgc
Xbuf tgc_out out ib_buf vdd vss buf
.ends
