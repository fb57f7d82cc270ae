* output source follower into the adc load
.subckt buf in out ib vdd vss

* bias: 10 uA in, pmos mirror x2, nmos diode at 20 uA; lvt so the ib pin sits high enough
* for the bias block's cascoded sink at ss, 85 C with rc low (15 uA)
XPD ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XPM nd ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=1 nf=8 ad=9.28 as=9.28 pd=68.64 ps=68.64
XND nd nd vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* sink: 18 fingers of XND, 0.35 mA at gm/ID 18, vdsat 0.08 V; saturated at the
* 0.2 V swing bottom (ss_cold); L 0.5 keeps gds at 1 % of the follower gm
XMS out nd vss vss sky130_fd_pr__nfet_01v8 w=216 l=0.5 nf=18 ad=62.64 as=62.64 pd=442.44 ps=442.44

* follower: gm 6.2 mS at gm/ID 18 (0.35 mA), load pole 430 MHz into 2 pF; L 0.5 has the
* lower lvt vth (out at 0.45 V) and gm/gds 95; body to source in its own p-well
XMF vdd in out out sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=40 ad=58 as=58 pd=423.2 ps=423.2

.ends buf
