* two cells as an extraction writes them: fingers apart, drain and source in either order
.subckt lna_core inn out vref ib por vdd vss
X0 tail vref fb vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 fa inn tail vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 tail inn fa vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 vdd ib fa vdd sky130_fd_pr__pfet_01v8
+ ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X4 out vcp fa vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.35
X5 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
C0 inn out sky130_fd_pr__cap_mim_m3_1 w=12.7 l=12.7
.ends
.subckt buf in out ib vdd vss
XMF vdd in out out sky130_fd_pr__nfet_01v8_lvt w=200 l=0.5 nf=40
.ends
