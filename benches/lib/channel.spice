* rx_channel on its bench (fixture.spice), with the wiring between its blocks (wiring.spice)
.include fixture.spice

Xdut in out vref code0 code1 code2 tx vdd 0 rx_channel
.include wiring.spice
