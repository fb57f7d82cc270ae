* static code pins of rx_channel: the parameter code (0 to 7) through 100 Ohm
.param code=7
.param bit0={vdd*(code-2*floor(code/2))}
.param bit1={vdd*(floor(code/2)-2*floor(code/4))}
.param bit2={vdd*floor(code/4)}
Vcode0 code0_src 0 dc {bit0}
Vcode1 code1_src 0 dc {bit1}
Vcode2 code2_src 0 dc {bit2}
Rcode0 code0_src code0 100
Rcode1 code1_src code1 100
Rcode2 code2_src code2 100
