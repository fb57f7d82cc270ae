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

* ring and gap timers: d is held at vss while tx or por is high and rises through Rd into Cd once
* they fall; sh falls when d crosses vt and hold when it crosses vt2, one unit of Rt above vt. The
* spread of t_ring over every corner and crossing of supply, temperature and passives is Rd's
* own 1.35 : 1 and little else: Cd's oxide holds within 1%, vt is a ratio of vdd but for the
* pnp's share, and that share and the comparators' ptat offset take out Rd's temperature
* coefficient and the supply's pull on t_ring
XMd1 d tx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* por holds d too, so that after power-up sh and hold fall t_ring and t_ring + t_gap after por, and
* the lna core is still held when Msh opens
XMd2 d por vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rd: 2.85 um wide, so that the poly's width offset at the fet corners moves it 0.4% (3.4% at
* 0.35 um)
XRd1 vdd d1 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd2 d1 d2 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd3 d2 d3 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd4 d3 d4 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd5 d4 d5 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd6 d5 d6 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd7 d6 d7 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd8 d7 d8 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd9 d8 d9 vss sky130_fd_pr__res_high_po w=2.85 l=38.5
XRd10 d9 d vss sky130_fd_pr__res_high_po w=2.85 l=38.5
* Cd: 13 pF of pmos gate on vdd over its own well on d, in accumulation from vdd down to
* vdd - vt; the kit holds gate oxide within 1% over its corners, where the mim spans +-12%
XCd d vdd d d sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* references: vt = 0.39 vdd + 0.06 veb from vdd, the pnp's emitter p and vss through units of
* one width; veb falls 1.8 mV/C
XQt vss vss p sky130_fd_pr__pnp_05v5_W3p40L3p40
XRp1 vdd rp1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRp2 rp1 rp2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRp3 rp2 rp3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRp4 rp3 p vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRt1 vdd rt1 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt2 rt1 rt2 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt3 rt2 rt3 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt4 rt3 rt4 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt5 rt4 rt5 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt6 rt5 rt6 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt7 rt6 rt7 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt8 rt7 rt8 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt9 rt8 rt9 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt10 rt9 vt2 vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRt11 vt2 vt vss sky130_fd_pr__res_high_po w=0.35 l=15.0
XRu1 p ru1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu2 ru1 ru2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu3 ru2 ru3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu4 ru3 ru4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu5 ru4 ru5 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu6 ru5 ru6 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu7 ru6 ru7 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu8 ru7 ru8 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu9 ru8 ru9 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu10 ru9 ru10 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu11 ru10 ru11 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu12 ru11 ru12 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu13 ru12 ru13 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu14 ru13 ru14 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu15 ru14 ru15 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu16 ru15 ru16 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu17 ru16 ru17 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu18 ru17 ru18 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu19 ru18 ru19 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu20 ru19 ru20 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu21 ru20 ru21 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu22 ru21 ru22 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu23 ru22 ru23 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu24 ru23 ru24 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu25 ru24 ru25 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu26 ru25 ru26 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu27 ru26 ru27 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRu28 ru27 vt vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRs1 vt rs1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRs2 rs1 rs2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRs3 rs2 vss vss sky130_fd_pr__res_high_po w=0.35 l=41.2

* comparators, ring (c) and gap (g), on one bias: lvt pmos pairs with the reference side four
* times as wide, so that each trips about 45 mV (ptat) below its reference; 4 uA a branch keeps
* the delay at 4 to 8 ns
XMb0 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb1 vb rb1 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRb2 rb1 rb2 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRb3 rb2 rb3 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRb4 rb3 rb4 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRb5 rb4 rb5 vss sky130_fd_pr__res_high_po w=0.35 l=41.2
XRb6 rb5 vss vss sky130_fd_pr__res_high_po w=0.35 l=41.2
* db high once d is above vt
XMc1 ct vb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 cx d ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3 cy vt ct vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMc4 cx cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc5 cy cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc6 cz cy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc7 cz vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMc8 db cz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc9 db cz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* eb high once d is above vt2
XMg1 gt vb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg2 gx d gt vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg3 gy vt2 gt vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMg4 gx gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg5 gy gx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg6 gz gy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg7 gz vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMg8 eb gz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMg9 eb gz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sh = por or tx or d below vt
XMs1 sh db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 sh txb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 sh porb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 sh db s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs5 s1 txb s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs6 s2 porb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs7 shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs8 shb sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* hold = por or sh or d below vt2
XMh1 hold eb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh2 hold shb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh3 hold porb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMh4 hold eb h1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMh5 h1 shb h2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMh6 h2 porb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMi1 holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMi2 holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends tr_switch
