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

* ring timer: d is held at vss while tx is high and rises through Rd once tx falls, and sh
* falls when d crosses vt; t_ring is Rd Cd ln(vdd / (vdd - vt)), 0.26 to 0.35 us over every
* corner and crossing, since Cd's spread is under 1% and vt's share of a diode cancels Rd's
* temperature coefficient
XMd1 d tx vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Rd: 2.85 um wide, so that the poly's width offset at the fet corners moves it 0.4% (3.4% at
* 0.35 um); res_high_po spans 1.34 : 1 over its corners and temperature, of the window's 1.40
XRd1 vdd d1 vss sky130_fd_pr__res_high_po w=2.85 l=87
XRd2 d1 d2 vss sky130_fd_pr__res_high_po w=2.85 l=87
XRd3 d2 d3 vss sky130_fd_pr__res_high_po w=2.85 l=87
XRd4 d3 d vss sky130_fd_pr__res_high_po w=2.85 l=87
* Cd: 13 pF of pmos gate on vdd over its own well on d, in accumulation from vdd down to
* vdd - vt; the kit holds gate oxide within 1% over its corners, where the MIM spans +-12%
XCd d vdd d d sky130_fd_pr__pfet_01v8 w=20 l=20 nf=1 m=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* trip: vt = 0.40 vdd + 0.075 vd, from vdd, the diode's anode and vss through units of one size
* (4, 21 and 3), so that only the diode's share is absolute; its -1.8 mV/C takes out Rd's
* +0.05%/C and the rise of t_ring with the supply that a plain 0.4 vdd would leave
XDt p vss sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8
XRp1 vdd rp1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRp2 rp1 rp2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRp3 rp2 rp3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRp4 rp3 p vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRt1 vdd rt1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRt2 rt1 rt2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRt3 rt2 rt3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRt4 rt3 vt vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu1 p ru1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu2 ru1 ru2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu3 ru2 ru3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu4 ru3 ru4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu5 ru4 ru5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu6 ru5 ru6 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu7 ru6 ru7 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu8 ru7 ru8 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu9 ru8 ru9 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu10 ru9 ru10 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu11 ru10 ru11 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu12 ru11 ru12 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu13 ru12 ru13 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu14 ru13 ru14 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu15 ru14 ru15 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu16 ru15 ru16 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu17 ru16 ru17 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu18 ru17 ru18 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu19 ru18 ru19 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu20 ru19 ru20 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRu21 ru20 vt vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRs1 vt rs1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRs2 rs1 rs2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRs3 rs2 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7

* comparator: lvt pmos pair, as vt sits at 0.7 to 0.9 V; 4 uA a branch keeps its delay at 4 to
* 8 ns, a little longer at the slow corners, which offsets Rd's poly width there
XMc0 vb vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRb1 vb rb1 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRb2 rb1 rb2 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRb3 rb2 rb3 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRb4 rb3 rb4 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRb5 rb4 rb5 vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XRb6 rb5 vss vss sky130_fd_pr__res_xhigh_po w=0.35 l=7
XMc1 ct vb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc2 cx d ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc3 cy vt ct vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMc4 cx cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc5 cy cx vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* second stage at the mirror's current density, so that cy sits at cx when d = vt
XMc6 cz cy vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc7 cz vb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* db high once d is above vt
XMc8 db cz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMc9 db cz vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* sh = por or tx or d below vt
XMs1 sh db vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs2 sh txb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs3 sh porb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs4 sh db s1 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs5 s1 txb s2 vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs6 s2 porb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMs7 shb sh vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMs8 shb sh vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* gap timer: an RC with an nfet detector in weak inversion, started by sh; 40 to 60 ns at the
* locked corners, 31 to 75 ns over the crossings (the window is 30 to 80 ns)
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
