* The cells of bench lna
* lna_core, extracted by Magic
.subckt lna_core inn out vref ib por vdd vss
.ends
