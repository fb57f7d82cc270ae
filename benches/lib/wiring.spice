* the wiring between rx_channel's blocks, bench side: each leaf's extraction carries its own
* metal, and no cell holds a wire estimate, so these capacitors stand for the strip's wires
* that join the leaves (layout/rx_channel.py); the benches that simulate the strip's own flat
* extraction (signoff/rx_channel.toml) leave this file out
Cw_in in 0 20f
Cw_inn xdut.xlna.inn 0 10f
Cw_lna_out xdut.lna_out 0 15f
Cw_tgc_out xdut.tgc_out 0 15f
Cw_por xdut.por 0 10f
