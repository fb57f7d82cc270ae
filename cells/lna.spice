* lna: input network and capacitive-feedback core
.subckt lna in_lv out vref ib hold vdd vss
Xin in_lv inn vdd vss lna_in
Xcore inn out vref ib hold vdd vss lna_core
.ends lna
