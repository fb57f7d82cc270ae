* an lna core as an extraction writes it: fingers apart, drain and source in either order, a dummy
.subckt lna_core inn out vref ib por vdd vss
X0 tail vref fb vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 fa inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 tail inn fa vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 vdd ib fa vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 fb ib vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X5 out vcp fa vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.35
X6 xb vcp fb vdd sky130_fd_pr__pfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.35
X7 out vcn sa vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X8 sb vcn xb vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=0.5
X9 vss xb sa vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X10 sb xb vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=1
X11 tail nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.16 pd=8.29 as=1.16 ps=8.29 w=8 l=1
X12 nb nb vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.74 pd=12.58 as=1.74 ps=12.58 w=6 l=1
X13 vdd ib nb vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X14 vdd ib ib vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.58 w=10 l=2
X15 vcp vcn vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=2
X16 vdd vcp vcp vdd sky130_fd_pr__pfet_01v8_lvt ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=0.5
X17 vcn ib vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=2
X18 vss vcn vcn vss sky130_fd_pr__nfet_01v8_lvt ad=0.174 pd=1.78 as=0.174 ps=1.78 w=0.6 l=2
X19 out vss inn vdd sky130_fd_pr__pfet_01v8_lvt ad=0.1218 pd=1.42 as=0.0609 ps=0.71 w=0.42 l=20
X20 inn porb out vdd sky130_fd_pr__pfet_01v8_lvt ad=0.0609 pd=0.71 as=0.1218 ps=1.42 w=0.42 l=0.5
X21 porb por vdd vdd sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X22 vss por porb vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X23 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=0 ps=0 w=10 l=2
C0 inn out sky130_fd_pr__cap_mim_m3_1 w=12.4 l=12.4
Cw0 inn vss 2.6e-14
.ends
