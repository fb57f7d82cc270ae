* lna: input network and capacitive-feedback core
.subckt lna in out vref ib por vdd vss
Xin in inn vref por vdd vss lna_in
Xcore inn out vref ib por vdd vss lna_core
.ends lna
