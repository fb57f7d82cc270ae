* time-gain-compensation amplifier: 6 to 20 dB in 2 dB steps from a res_high_po ladder, miller capacitor set by the code

* decoder gates
.subckt tgc_inv a y vdd vss
XMp y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMn y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends

.subckt tgc_nand2 a b y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMna y a x vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMnb x b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends

* tap gates: stack of three at 3 um; with 23 fF of wiring on each tap gate, at 1 um the new tap's
* gate fell 0.4 ns after the old one's rose, and the step glitch doubled
.subckt tgc_nand3 a b c y vdd vss
XMpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMna y a x1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnb x1 b x2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnc x2 c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends

.subckt tgc_nor2 a b y vdd vss
XMpa x a vdd vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMpb y b x vdd sky130_fd_pr__pfet_01v8 w=2.6 l=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMna y a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends

* miller switch driver: fast turn-on, turn-off by a current from the bias so the switch's charge
* reaches nz as a current the loop can follow; the current source on z, an lvt pfet with its gate
* on ib, sits beside each instance in tgc, its length setting the current for its switch
.subckt tgc_slow_buffer a y z vdd vss
XMp x a vdd vdd sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 nf=1 ad=0.377 as=0.377 pd=3.18 ps=3.18
XMn x a vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
XMpw z x vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMnw y x vss vss sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 nf=1 ad=0.189 as=0.189 pd=1.88 ps=1.88
.ends

.subckt tgc in out vref code0 code1 code2 ib vdd vss

* bias
* ib diode: 10 uA at gm/ID 14; lvt, because a standard pfet's vsg left the bias block's
* ib_tgc cascode 18.6 mV from triode at ss, 85 C, 1.62 V with low-corner resistors (15 uA)
XMb0 ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
* mirror: 20 uA into the nmos diode
XMb1 nb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=8 ad=13.92 as=13.92 pd=100.64 ps=100.64
* nmos diode: 20 uA at gm/ID 12; tail and sink are whole multiples
XMb2 nb nb vss vss sky130_fd_pr__nfet_01v8 w=6.3 l=1 nf=1 ad=1.827 as=1.827 pd=13.18 ps=13.18

* first stage
* tail: 8 units, 160 uA at gm/ID 12; vds 0.33 V over vdsat 0.14 V at ss_cold
XMt tail nb vss vss sky130_fd_pr__nfet_01v8 w=50.4 l=1 nf=8 ad=14.616 as=14.616 pd=105.44 ps=105.44
* input pair: gm 1.34 mS each at gm/ID 17 (78 uA), 4.5 nV/rtHz each; 5x the area of w 33 l 0.5
* for offset, 1.1 mV of vth sigma per device, cgg 0.39 pF on the tap pole
XM1 d1 inm tail vss sky130_fd_pr__nfet_01v8_lvt w=74 l=1.12 nf=12 ad=21.46 as=21.46 pd=154.96 ps=154.96
XM2 n1 in tail vss sky130_fd_pr__nfet_01v8_lvt w=74 l=1.12 nf=12 ad=21.46 as=21.46 pd=154.96 ps=154.96
* lvt loads: gm/ID 8; 3x the area of w 48 l 1 for offset, 0.9 mV of vth sigma per device;
* vsg 0.72 V at tt; mirror pole near 70 MHz
XM3 d1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=1.73 nf=14 ad=24.36 as=24.36 pd=176.12 ps=176.12
XM4 n1 d1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=84 l=1.73 nf=14 ad=24.36 as=24.36 pd=176.12 ps=176.12

* second stage
* common source: gm 3.0 mS at gm/ID 8 (372 uA); current density of the loads, n1 within 15 mV of d1
XM5 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=228 l=1 nf=38 ad=66.12 as=66.12 pd=478.04 ps=478.04
* sink: 18 units, 372 uA at gm/ID 12
XM6 out nb vss vss sky130_fd_pr__nfet_01v8 w=113.4 l=1 nf=18 ad=32.886 as=32.886 pd=237.24 ps=237.24

* nulling resistor: 1.45 kOhm, about 4.4/gm2, zero in the left half plane; lead for the mirror pole
* and for the ladder heads' capacitance to the substrate (109 fF in the extraction), which at
* 1.0 kOhm left 59.7 deg at ff_hot, code 7
XRz n1 nz vss sky130_fd_pr__res_high_po w=1 l=3.0
* miller capacitor in proportion to beta: 61 fF a half ladder unit of rg; beta.GBW held equal at every code,
* lowered for the larger pair and mirror pole
* code 7 part: 15 half units, 0.91 pF
XCc7 nz out sky130_fd_pr__cap_mim_m3_1 w=21.16 l=21.16
* unit j joins for code <= j; switch width follows its capacitor, Ron.C about 0.3 ns
* an off unit's plate is tied to out by a small nfet on the same gate, so it keeps a dc path;
* with both plates on out its capacitor carries no signal, so the loop cannot see the tie, and
* left floating the plates made the operating point fail at ss, 0 C, 1.98 V; lvt for 2.9 MOhm
* at ss, 0 C, 1.62 V with its source at 1.0 V
XMc0 nc0 miller0 nz vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=0.35 nf=4 ad=6.96 as=6.96 pd=50.32 ps=50.32
XCc0 nc0 out sky130_fd_pr__cap_mim_m3_1 w=21.87 l=21.87
XMk0 nc0 miller0 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc1 nc1 miller1 nz vdd sky130_fd_pr__pfet_01v8_lvt w=19.5 l=0.35 nf=3 ad=5.655 as=5.655 pd=40.74 ps=40.74
XCc1 nc1 out sky130_fd_pr__cap_mim_m3_1 w=19.69 l=19.69
XMk1 nc1 miller1 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc2 nc2 miller2 nz vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.35 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16
XCc2 nc2 out sky130_fd_pr__cap_mim_m3_1 w=17.24 l=17.24
XMk2 nc2 miller2 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc3 nc3 miller3 nz vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.35 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XCc3 nc3 out sky130_fd_pr__cap_mim_m3_1 w=15.41 l=15.41
XMk3 nc3 miller3 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc4 nc4 miller4 nz vdd sky130_fd_pr__pfet_01v8_lvt w=9 l=0.35 nf=2 ad=2.61 as=2.61 pd=19.16 ps=19.16
XCc4 nc4 out sky130_fd_pr__cap_mim_m3_1 w=13.32 l=13.32
XMk4 nc4 miller4 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc5 nc5 miller5 nz vdd sky130_fd_pr__pfet_01v8_lvt w=7.5 l=0.35 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XCc5 nc5 out sky130_fd_pr__cap_mim_m3_1 w=12.14 l=12.14
XMk5 nc5 miller5 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMc6 nc6 miller6 nz vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XCc6 nc6 out sky130_fd_pr__cap_mim_m3_1 w=10.84 l=10.84
XMk6 nc6 miller6 out vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* feedback ladder: 75 units of 213 Ohm (16.0 kOhm), taps at 7.5 9.5 12 15 19 24 30.5 38.5 units from vref
* for 5.79 to 20.00 dB; a half unit is two units in parallel
* unit: 83 Ohm head and 130 Ohm body; w 4 keeps the head small, 1.5 fF of p2ps a unit
* vref to t7: 7.5 units
XRl1 vref vref_t7_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl2 vref_t7_1 vref_t7_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl3 vref_t7_2 vref_t7_3 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl4 vref_t7_3 vref_t7_4 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl5 vref_t7_4 vref_t7_5 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl6 vref_t7_5 vref_t7_6 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl7 vref_t7_6 vref_t7_7 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl8 vref_t7_7 t7 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl9 vref_t7_7 t7 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t7 to t6: 2 units
XRl10 t7 t7_t6_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl11 t7_t6_1 t6 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t6 to t5: 2.5 units
XRl12 t6 t6_t5_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl13 t6_t5_1 t6_t5_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl14 t6_t5_2 t5 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl15 t6_t5_2 t5 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t5 to t4: 3 units
XRl16 t5 t5_t4_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl17 t5_t4_1 t5_t4_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl18 t5_t4_2 t4 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t4 to t3: 4 units
XRl19 t4 t4_t3_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl20 t4_t3_1 t4_t3_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl21 t4_t3_2 t4_t3_3 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl22 t4_t3_3 t3 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t3 to t2: 5 units
XRl23 t3 t3_t2_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl24 t3_t2_1 t3_t2_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl25 t3_t2_2 t3_t2_3 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl26 t3_t2_3 t3_t2_4 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl27 t3_t2_4 t2 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t2 to t1: 6.5 units
XRl28 t2 t2_t1_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl29 t2_t1_1 t2_t1_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl30 t2_t1_2 t2_t1_3 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl31 t2_t1_3 t2_t1_4 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl32 t2_t1_4 t2_t1_5 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl33 t2_t1_5 t2_t1_6 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl34 t2_t1_6 t1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl35 t2_t1_6 t1 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t1 to t0: 8 units
XRl36 t1 t1_t0_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl37 t1_t0_1 t1_t0_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl38 t1_t0_2 t1_t0_3 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl39 t1_t0_3 t1_t0_4 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl40 t1_t0_4 t1_t0_5 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl41 t1_t0_5 t1_t0_6 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl42 t1_t0_6 t1_t0_7 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl43 t1_t0_7 t0 vss sky130_fd_pr__res_high_po w=4 l=1.35
* t0 to out: 36.5 units
XRl44 t0 t0_out_1 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl45 t0_out_1 t0_out_2 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl46 t0_out_2 t0_out_3 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl47 t0_out_3 t0_out_4 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl48 t0_out_4 t0_out_5 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl49 t0_out_5 t0_out_6 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl50 t0_out_6 t0_out_7 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl51 t0_out_7 t0_out_8 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl52 t0_out_8 t0_out_9 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl53 t0_out_9 t0_out_10 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl54 t0_out_10 t0_out_11 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl55 t0_out_11 t0_out_12 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl56 t0_out_12 t0_out_13 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl57 t0_out_13 t0_out_14 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl58 t0_out_14 t0_out_15 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl59 t0_out_15 t0_out_16 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl60 t0_out_16 t0_out_17 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl61 t0_out_17 t0_out_18 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl62 t0_out_18 t0_out_19 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl63 t0_out_19 t0_out_20 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl64 t0_out_20 t0_out_21 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl65 t0_out_21 t0_out_22 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl66 t0_out_22 t0_out_23 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl67 t0_out_23 t0_out_24 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl68 t0_out_24 t0_out_25 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl69 t0_out_25 t0_out_26 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl70 t0_out_26 t0_out_27 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl71 t0_out_27 t0_out_28 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl72 t0_out_28 t0_out_29 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl73 t0_out_29 t0_out_30 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl74 t0_out_30 t0_out_31 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl75 t0_out_31 t0_out_32 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl76 t0_out_32 t0_out_33 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl77 t0_out_33 t0_out_34 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl78 t0_out_34 t0_out_35 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl79 t0_out_35 t0_out_36 vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl80 t0_out_36 out vss sky130_fd_pr__res_high_po w=4 l=1.35
XRl81 t0_out_36 out vss sky130_fd_pr__res_high_po w=4 l=1.35

* tap switches: lvt pfet, an nfet is off at 1.0 V at ss_cold; Ron 0.65 kOhm (0.82 kOhm at ss_cold),
* 3.0 nV/rtHz at code 7; pole with inm near 2 GHz
XMs0 t0 swb0 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMs1 t1 swb1 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMs2 t2 swb2 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMs3 t3 swb3 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMs4 t4 swb4 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMs5 t5 swb5 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMs6 t6 swb6 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32
XMs7 t7 swb7 inm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* decoder: one-hot tap gates, active low; miller switch gates active low for code <= j;
* each bit's two polarities leave one lightly loaded inverter apart, so that at a step the new
* tap's gate falls as the old one's rises
Xi0b code0 c0b vdd vss tgc_inv
Xi0n code0 c0n vdd vss tgc_inv
Xi0t c0n c0t vdd vss tgc_inv
Xi1b code1 c1b vdd vss tgc_inv
Xi1n code1 c1n vdd vss tgc_inv
Xi1t c1n c1t vdd vss tgc_inv
Xi2b code2 c2b vdd vss tgc_inv
Xi2n code2 c2n vdd vss tgc_inv
Xi2t c2n c2t vdd vss tgc_inv
Xd0 c2b c1b c0b swb0 vdd vss tgc_nand3
Xd1 c2b c1b c0t swb1 vdd vss tgc_nand3
Xd2 c2b c1t c0b swb2 vdd vss tgc_nand3
Xd3 c2b c1t c0t swb3 vdd vss tgc_nand3
Xd4 c2t c1b c0b swb4 vdd vss tgc_nand3
Xd5 c2t c1b c0t swb5 vdd vss tgc_nand3
Xd6 c2t c1t c0b swb6 vdd vss tgc_nand3
Xd7 c2t c1t c0t swb7 vdd vss tgc_nand3
* miller unit 0 from its own gate, so that tap 0's gate carries the load of the others
Xg0 c2b c1b c0b cb0 vdd vss tgc_nand3
Xg1 c2b c1b cb1 vdd vss tgc_nand2
Xg2a c1t c0t x2 vdd vss tgc_nand2
Xg2 c2b x2 cb2 vdd vss tgc_nand2
Xg4a c1t c0t y4 vdd vss tgc_nor2
Xg4 c2b y4 cb4 vdd vss tgc_nor2
Xg5a c2t c1t x5 vdd vss tgc_nand2
Xg5 x5 cb5 vdd vss tgc_inv
Xg6 swb7 cb6 vdd vss tgc_inv

* miller switch gates: turn-off in 15 to 30 ns at tt, current in proportion to switch width;
* 0.18 uA at l 1 from the 10 uA bias diode
Xmiller0 cb0 miller0 z0 vdd vss tgc_slow_buffer
XMd0 miller0 ib z0 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmiller1 cb1 miller1 z1 vdd vss tgc_slow_buffer
XMd1 miller1 ib z1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.43 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmiller2 cb2 miller2 z2 vdd vss tgc_slow_buffer
XMd2 miller2 ib z2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.56 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmiller3 c2t miller3 z3 vdd vss tgc_slow_buffer
XMd3 miller3 ib z3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.7 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmiller4 cb4 miller4 z4 vdd vss tgc_slow_buffer
XMd4 miller4 ib z4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.92 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmiller5 cb5 miller5 z5 vdd vss tgc_slow_buffer
XMd5 miller5 ib z5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
Xmiller6 cb6 miller6 z6 vdd vss tgc_slow_buffer
XMd6 miller6 ib z6 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends
