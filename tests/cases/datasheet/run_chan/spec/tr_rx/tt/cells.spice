* The cells of bench tr_rx
* lna_core, extracted by Magic
.subckt lna_core inn out vref ib por vdd vss
.ends
* bias
.subckt bias ib_lna ib_tgc ib_buf por vdd vss
.ends
* tgc
.subckt tgc in out vref code0 code1 code2 ib vdd vss
.ends
* buf
.subckt buf in out ib vdd vss
.ends
