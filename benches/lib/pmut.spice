* pmut_bvd: Butterworth-Van Dyke model of one PMUT element (bench side, not IP)
* C0 5.72 pF; motional branch resonant at 7.58 MHz with Q = sqrt(3) f0 / 4.55 MHz = 2.886
.subckt pmut_bvd top bottom drive
C0 top bottom 5.72p
Lm top m1 2.204m
Cm m1 m2 0.200p
Rm m2 drive 36.4k
.ends
