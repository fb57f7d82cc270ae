* beta-multiplier current reference with start-up and power-on reset
.subckt bias ib_lna ib_tgc ib_buf por vdd vss

* pmos mirror: gm/ID 8 at 10 uA, L 4 for matching
XP1 p1s pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
XP2 p2s pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=4 ad=11.6 as=11.6 pd=82.32 ps=82.32
* pmos cascodes: gm/ID 12; hold both mirror vsd at 0.24 V against supply
XPC1 pb vpc p1s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XPC2 nb vpc p2s vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16

* nmos pair, K = 4: XM1 at gm/ID 12, each XM2 unit at gm/ID 18 (2.5 uA)
XM1 m1d nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2a m2d nb nr vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2b m2d nb nr vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2c m2d nb nr vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XM2d m2d nb nr vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
* nmos cascodes: gm/ID 18; hold both drains at 0.3 V against supply
XMC1 nb vnc m1d vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMC2 pb vnc m2d vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* degeneration: 7.5 kOhm, 75 mV; gm of XM1 tracks 1/R
* drawn as four equal units in series with a dummy at each end; each unit brings a head of
* about 0.38 kOhm, so a unit is 4.57 um long, not 21.8/4: the same 7.3 kOhm and reference
* current as one 1 x 21.8 um device, where 4 x 5.45 um would add 15 % (about 25 % less current)
XR1a nr nr1 vss sky130_fd_pr__res_high_po w=1 l=4.57
XR1b nr1 nr2 vss sky130_fd_pr__res_high_po w=1 l=4.57
XR1c nr2 nr3 vss sky130_fd_pr__res_high_po w=1 l=4.57
XR1d nr3 vss vss sky130_fd_pr__res_high_po w=1 l=4.57

* cascode biases, 5 uA each: vpc = vdd - 0.88 V, vnc = 1.0 V
XPB vpc vpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=5 l=4 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMB vpc nb vss vss sky130_fd_pr__nfet_01v8 w=6 l=4 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD vnc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=4 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
XND vnc vnc vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output sinks: cascoded copies of XM1 and XMC1, so o* sits at m1d;
* 0.6 % over 1.62 to 1.98 V, compliance about 0.3 V at the pin
* ib_lna is not cascoded: the lna's pfet diode leaves its pin at 0.31 V at ss_cold, where a
* cascode left the sink in triode; the long XMO1 alone moves about 2 % over the supply range
XMO1 ib_lna nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMO2 o2 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMO3 o3 nb vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMOC2 ib_tgc vnc o2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
XMOC3 ib_buf vnc o3 vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16

* start-up: 0.4 uA pull-up, sensed by nb; kicks pull pb and vpc low while the core is off
XPSa pu vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSb pv vss pu vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPSc off vss pv vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMS off nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMK1 pb off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK2 vpc off vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* por timer: about 1 uA into 1.1 pF, cleared while the core is off or the supply is low
XPT ramp pb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCT ramp vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
XMR ramp off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XML ramp supply_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* supply detector: supply_low falls once vdd passes a pfet and an lvt nfet diode, 1.13 V (ss, 85 C)
* to 1.52 V (ff, 0 C). A reset released near 0.7 V, where the core already runs, left the lna
* output 8 to 30 mV off for over 30 us after a 100 us ramp; released above 1.1 V it settles.
XVP det det vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XVN det det vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=4 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* mirror x10 against a 0.3 uA pull-up
XVM supply_low det vss vss sky130_fd_pr__nfet_01v8_lvt w=4.2 l=4 nf=1 ad=1.22 as=1.22 pd=9.0 ps=9.0
XVU supply_low vss vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* schmitt trigger on the ramp; lvt pmos keep por high from a low supply
XST1 sp ramp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST2 st ramp sp vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST3 sp st vss vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XST4 sn ramp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XST5 st ramp sn vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XST6 sn st vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* output buffer, 20 fF load
XI1P stb st vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N stb st vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P por stb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2N por stb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
