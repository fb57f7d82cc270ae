* transmit/receive switch: series mv switch from the column, shunt to vss, ring and gap timers
.subckt tr_switch in in_lv tx por hold vdd vss

* series switch: 73 Ohm at ss, 85 C, 1.62 V (100 Ohm budget, 1.2 nV/rtHz in series with the
* source); 0.13 pF of gate; stands the 10 V column drain to source and drain to gate
XMtr in rx in_lv vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=0.5 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64

* shunt: 0.3 kOhm at ss_hot, the 0.17 mA ring puts under 60 mV on in_lv; small, so that its
* charge and off capacitance on in_lv stay negligible beside Cin
XMsh in_lv sh vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16

* rx driver: pulls down to vss, pulls up to the reservoir, so that supply ripple reaches
* Mtr's gate 23 dB down at 7.58 MHz (100 kOhm, 3.2 pF)
XMr1 rx tx vres vres sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr2 rx tx vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRr1 vdd vres1 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRr2 vres1 vres2 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRr3 vres2 vres3 vss sky130_fd_pr__res_high_po w=0.35 l=25
XRr4 vres3 vres vss sky130_fd_pr__res_high_po w=0.35 l=25
* 3.2 pF: Mtr's gate charge droops it by 70 mV when rx rises
XCr vres vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* the droop comes back through Rr in 0.3 us and would move in_lv's charge into the echoes; the
* bypass refills it while the lna is held, and opens with hold
XMb vres holdb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input inverters
XMt1 txb tx vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMt2 txb tx vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMp1 porb por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMp2 porb por vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* ring timer: d sits at vdd while tx is high and falls through Rd once tx falls; t_ring is
* Rd Cd ln(vdd / v_trip), 0.25 to 0.34 us over the four corners; Rd's units are 20.6 um, not
* 21.1, since the drawn cell's wiring (on db, which the 0.3 uA source slews, and round Cd)
* lengthens the ring by 2.5 to 3%: so both this schematic and the extracted cell keep within
* the window (doc/design-notes.md, T/R switch layout)
XMd1 d txb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRd1 d d1 vss sky130_fd_pr__res_high_po w=0.35 l=20.6
XRd2 d1 d2 vss sky130_fd_pr__res_high_po w=0.35 l=20.6
XRd3 d2 d3 vss sky130_fd_pr__res_high_po w=0.35 l=20.6
XRd4 d3 vss vss sky130_fd_pr__res_high_po w=0.35 l=20.6
XCd d vss sky130_fd_pr__cap_mim_m3_1 w=40 l=40
* trip detector: an nfet in weak inversion against a 0.3 uA pfet source trips near its vth,
* higher at ss and lower at ff, which takes out a third of the Rd Cd spread (1.66 : 1);
* a vdd / 2 inverter would leave it all
XMd2 db vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMd3 db d vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sh = por or tx or d high
XMs1 sh db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 sh txb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 sh porb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 sh db s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs5 s1 txb s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs6 s2 porb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs7 shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs8 shb sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gap timer: as the ring timer, started by sh; 40 to 60 ns
XMe1 e shb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRe1 e e1 vss sky130_fd_pr__res_high_po w=0.35 l=26.5
XRe2 e1 vss vss sky130_fd_pr__res_high_po w=0.35 l=26.5
XCe e vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
XMe2 eb vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMe3 eb e vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* hold = por or sh or e high
XMh1 hold eb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2 hold shb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh3 hold porb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh4 hold eb h1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMh5 h1 shb h2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMh6 h2 porb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tr_switch
