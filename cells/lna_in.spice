* lna input network: input capacitor, and the input bias resistor from in_lv to vss
.subckt lna_in in_lv inn vdd vss

* input capacitor: 4 x 2.0 pF, bottom plates on in_lv
XC1 inn in_lv sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XC2 inn in_lv sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XC3 inn in_lv sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47
XC4 inn in_lv sky130_fd_pr__cap_mim_m3_1 w=31.47 l=31.47

* Rin: six long nfets in series from in_lv to vss, gates on vg, in weak inversion at VDS = 0
* where each reads about Vt / I_unit (so Rin rises with temperature). See doc/design-notes.md
* for its value at each corner. w 0.5, not 0.42: at 0.42 x 20 the ss model bin stops
* on a negative pclm. Each device sees a sixth of the echo, so Rin stays linear to tens of mV.
XM1 in_lv vg r1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM2 r1 vg r2 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM3 r2 vg r3 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM4 r3 vg r4 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM5 r4 vg r5 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XM6 r5 vg vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* replica: diode on the feed current, W/L 5.25 against the string's 0.025 a unit, so that each unit
* carries about 1/210 of the feed at the replica's VGS; L 4 keeps it small (an L 20 replica of the
* same ratio would be 105 um wide); its VGS, 0.52 to 0.64 V, is the gate line vg. The ratio puts
* Rin's corners about evenly inside the window, on the extracted network
XM7 vg vg vss vss sky130_fd_pr__nfet_01v8 w=21 l=4 nf=6 ad=6.09 as=6.09 pd=45.48 ps=45.48
* gate line decoupling, about 0.3 pF, in the replica's diffusion: with the replica's 1/gm it keeps
* supply ripple from the feed off the string's gates (and so off in_lv through their channel)
XM8 vss vg vss vss sky130_fd_pr__nfet_01v8 w=10.5 l=4 nf=3 ad=3.045 as=3.045 pd=22.74 ps=22.74

* feed: 1404 squares of res_high_po, 0.46 MOhm, 2.6 uA at tt (2.0 to 3.5 uA over the corners);
* Rin goes as Vt R / (vdd - vg): up with temperature and with the resistor's corner, down with
* the supply; the three spread it by about 2.4 over the corners. Thirteen legs drawn under Cin.
XR1 vdd f1 vss sky130_fd_pr__res_high_po w=1 l=108
XR2 f1 f2 vss sky130_fd_pr__res_high_po w=1 l=108
XR3 f2 f3 vss sky130_fd_pr__res_high_po w=1 l=108
XR4 f3 f4 vss sky130_fd_pr__res_high_po w=1 l=108
XR5 f4 f5 vss sky130_fd_pr__res_high_po w=1 l=108
XR6 f5 f6 vss sky130_fd_pr__res_high_po w=1 l=108
XR7 f6 f7 vss sky130_fd_pr__res_high_po w=1 l=108
XR8 f7 f8 vss sky130_fd_pr__res_high_po w=1 l=108
XR9 f8 f9 vss sky130_fd_pr__res_high_po w=1 l=108
XR10 f9 f10 vss sky130_fd_pr__res_high_po w=1 l=108
XR11 f10 f11 vss sky130_fd_pr__res_high_po w=1 l=108
XR12 f11 f12 vss sky130_fd_pr__res_high_po w=1 l=108
XR13 f12 vg vss sky130_fd_pr__res_high_po w=1 l=108
.ends lna_in
