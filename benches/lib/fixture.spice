* rx_channel's bench without the channel itself: supplies, reference, code pins, ADC load and the
* PMUT model with its motional branch open, so the bench's source Vsrc (node src) sits in series
* with C0; the deck (or channel.spice) places the channel as Xdut between in, out and the pins;
* tx is held low, as in every receive bench
.include ../../cells/lna.spice
.include ../../cells/rx_channel.spice
.include pmut.spice
.include supplies.spice
.include codes.spice

Xpmut in src open pmut_bvd
Ropen open 0 1T

* receive: tx held low through 100 Ohm
Vtx tx_src 0 dc 0
Rtx tx_src tx 100
