* The cells of bench tr_switch
* tr_switch, extracted by Magic
.subckt tr_switch in in_lv tx por hold vdd vss
.ends
