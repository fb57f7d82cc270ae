* rx_channel on its bench with the bias block's three output currents metered: the channel's
* blocks wired as cells/rx_channel.spice wires them, with a 0 V source between each of the bias
* block's sinks and the block that it feeds. A bench reads the reference current as
* i(v.xdut.vib_lna) rather than by a device's instance name, which the bias block's extraction
* renumbers and splits into fingers. tests/test_channel_metered.py checks that, with the sources
* taken out, this wiring is cells/rx_channel.spice's.
.include fixture.spice

.subckt rx_channel_metered in out vref code0 code1 code2 tx vdd vss
Xbias ib_lna_sink ib_tgc_sink ib_buf_sink por vdd vss bias
Vib_lna ib_lna ib_lna_sink dc 0
Vib_tgc ib_tgc ib_tgc_sink dc 0
Vib_buf ib_buf ib_buf_sink dc 0
Xtr in in_lv tx por hold vdd vss tr_switch
Xlna in_lv lna_out vref ib_lna hold vdd vss lna
Xtgc lna_out tgc_out vref code0 code1 code2 ib_tgc vdd vss tgc
Xbuf tgc_out out ib_buf vdd vss buf
.ends

Xdut in out vref code0 code1 code2 tx vdd 0 rx_channel_metered
.include wiring.spice
