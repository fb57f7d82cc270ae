* capacitive-feedback lna core: folded-cascode ota with cf, mos feedback resistor and reset
.subckt lna_core inn out vref ib por vdd vss

* input pair: gm 6.1 mS each at gm/ID 17 (0.36 mA); 64% of the noise power, so its current
* rose by 1.3 with its width, vdsat unmoved; L 0.5 keeps 1/f at 3% of its noise at 1 MHz
XM1 fa inn tail vss sky130_fd_pr__nfet_01v8_lvt w=156 l=0.5 nf=12 ad=45.24 as=45.24 pd=318.96 ps=318.96
XM2 fb vref tail vss sky130_fd_pr__nfet_01v8_lvt w=156 l=0.5 nf=12 ad=45.24 as=45.24 pd=318.96 ps=318.96

* tail: 0.71 mA at gm/ID 11; vds 0.35 V against vdsat 0.12 V at ss_cold. Its noise reaches inn
* through the pair's cgs, so nb is filtered by the tail's own 4.5 pF gate: at L 2 (lower ft)
* the tail bias takes 7% of the noise power at ss_hot, against 11% at L 1
XM3 tail nb vss vss sky130_fd_pr__nfet_01v8_lvt w=422.4 l=2 nf=32 ad=122.496 as=122.496 pd=863.36 ps=863.36

* folding sources: 0.40 mA at gm/ID 7.8, L 2, scaled with the pair; 18% of the noise power;
* vsd 0.30 V against vdsat 0.22 V at tt
XM4 fa ib vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=32 ad=116 as=116 pd=818.56 ps=818.56
XM5 fb ib vdd vdd sky130_fd_pr__pfet_01v8 w=400 l=2 nf=32 ad=116 as=116 pd=818.56 ps=818.56

* pmos cascodes: 42 uA, near weak inversion; at L 0.35 and W/L 257 their vdsat stays near
* 0.11 V at ff_hot, where the branch carries 63 uA, for the gate area that W/L 120 at L 0.5 had
XM6 out vcp fa vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=9 ad=26.1 as=26.1 pd=185.22 ps=185.22
XM7 xb vcp fb vdd sky130_fd_pr__pfet_01v8_lvt w=90 l=0.35 nf=9 ad=26.1 as=26.1 pd=185.22 ps=185.22

* nmos cascodes: gm/ID 14
XM8 out vcn sa vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
XM9 xb vcn sb vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16

* wide-swing mirror: gm/ID 7.3 (5% of the noise power); at L 2 its pole cost 7 deg of margin
XM10 sa xb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XM11 sb xb vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=1 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* bias diode: 10 uA at gm/ID 7.8, the density of the folding sources (ratio 40)
XM12 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* tail mirror: 20 uA into the diode, ratio 35. Above the nb pole (7 MHz at 20 uA) a smaller gm
* would be quieter, but at 10 uA the 4.5 pF on nb came up too late for the reset at ss, 0 C,
* passives low, and the output was railed when por fell
XM13 nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=2 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XM14 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=2 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* pmos cascode bias: vcp = vdd - 0.70 V (tt) splits the 0.51 V above the near echo's top at 1.62 V
* between the folding sources and the cascodes, at least 28 mV each over the crossings.
* Its sink copies the vcn diode rather than nb, so the tail mirror's noise stays off the cascode gates.
XM15 vcp vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XM16 vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.5 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

* nmos cascode bias: vcn 1.01 V (tt) puts the mirror at vds 0.34 V. A narrower diode let vcn
* outgrow xb at the bias current of low-corner resistors and put XM9 in triode at ss, 85 C.
XM17 vcn ib vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM18 vcn vcn vss vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=2 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78

* feedback capacitor: 0.317 pF, top plate on inn; Cs/Cf = 3.34/0.317 = 20.4 dB, which with the mos
* feedback resistor's +0.2 dB and the tgc's loop loss centres the channel between the mim corners
XC1 inn out sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4

* feedback resistor: 2.1 MOhm in triode (1.6 at ff_hot, 3.0 at ss_cold); high-pass 0.26 MHz with cf
XM19 out vss inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset driver
XM20 porb por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM21 porb por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset switch: 22 kOhm in two fingers, weak enough for the loop's margin in reset; the
* half-size dummy on inn, driven the other way, takes back the channel charge that the switch
* leaves on inn when hold falls (a 20 mV step at the output at code 7 without it)
XM22 out porb inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 nf=2 ad=0.244 as=0.244 pd=2.84 ps=2.84
XM23 inn por inn vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.5 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends lna_core
