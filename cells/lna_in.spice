* lna input network: input capacitor, input bias resistor and input reset
.subckt lna_in in inn vref por vdd vss

* input capacitor: 4 x 2.0 pF, bottom plates on in
XC1 inn in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XC2 inn in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XC3 inn in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XC4 inn in sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* input bias resistor: 6 x 2.1 MOhm, 12.5 MOhm in all (9.8 at ff_hot)
XM1 in vss r1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM2 r1 vss r2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM3 r2 vss r3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM4 r3 vss r4 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM5 r4 vss r5 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XM6 r5 vss vref vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reset driver
XM7 porb por vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM8 porb por vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input reset switch: 2.4 kOhm (2.9 at ss_cold), 33 ns into C0 + Cin.
* Its n-well sits on vref, so vref cannot forward-bias a well diode into vdd before power-up.
XM9 in porb vref vref sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends lna_in
