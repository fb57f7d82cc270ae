* rx_channel on its bench: supplies, reference, code pins, ADC load and the PMUT model with
* its motional branch open, so the bench's source Vsrc (node src) sits in series with C0
.include ../../cells/lna.spice
.include ../../cells/rx_channel.spice
.include pmut.spice
.include supplies.spice
.include codes.spice

Xpmut in src open pmut_bvd
Ropen open 0 1T

Xdut in out vref code0 code1 code2 vdd 0 rx_channel
