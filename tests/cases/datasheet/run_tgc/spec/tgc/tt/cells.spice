* The cells of bench tgc
* tgc, extracted by Magic
.subckt tgc in out vref code0 code1 code2 ib vdd vss
.ends
