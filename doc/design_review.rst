Design review
=============

Each review reported only faults that it could show with a failing case. The first two read the
requirements and the plan before any circuit existed, and nothing was simulated in them except a
check of the tap-switch resistances in R1. The third read the landed channel, the fourth the
plan for the drawn core, the fifth the landed model and drawn core, the sixth the plan for the
whole channel drawn, the seventh the landed TGC, and the eighth the plan for transmit and
receive. The state of each finding and the run that shows it are in doc/review.md.

First review
------------

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
R1 ss_cold, 1.62 V: a standard nfet tap switch with its   high     pfet_01v8_lvt tap switches sized for Ron at
   source at 1.0 V is nearly off (6.4 MOhm), so the TGC's          ss_cold; Ron's pole and noise in the TGC
   - input floats or the loop rings                                budgets
R2 ss_cold: standard pfet loads and cascodes against      high     pfet_01v8_lvt for every PMOS stacked against
   the 1.0 V level put the input pairs in triode and cap           1.0 V; headroom table with the near echo at
   the LNA output below the near echo's swing                      code 0
R3 code 0 (beta 0.5), ff_hot: a fixed Miller capacitor    high     Miller capacitance selected by the code in
   leaves 20 to 30 deg of margin with the ladder RC and            proportion to beta; a ladder of few wide units
   the tap pole
R4 ss_hot: loop loss at code 7 only, and the MIM corner   medium   equal loop loss at every code; taps for a
   on Cin and Cf but not C0, put the range near 13.5 dB            14.2 dB nominal range; Cf centres the gain
   and code 7 near 38.5 dB
R5 ss_cold power-up: inn charges through Rfb alone,       medium   reset switch across Cf and Rfb held by por;
   10 to 45 us with the output railed; overload recovery           start-up waits for the LNA output; recovery
   about 5 us                                                      as an echo figure
R6 echo bench: the DC step of each code change entered    medium   amplitude as half the peak-to-peak in a window
   the echo's amplitude, 0.7 to 1 dB off                           opened after the code step has settled
R7 every bench: `in` touches only capacitors, so the      high     Rin, a long lvt PMOS of 10 MOhm or more, from
   operating point is singular                                     `in` to vref
== ===================================================== ======== ==============================================

Second review
-------------

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
S1 cold power-up: the reset sets inn, but Cin lifts `in`  medium   a second por switch from `in` to vref in `lna`;
   only to 0.58 V and the rest comes through Rin in                start-up judged against the operating point at
   137 us; a start-up judged against the end of a short            full supply
   run still passes
S2 the noise and passband rows bind the extracted core,   high     a kind-analog configuration of lna_core whose
   but their configuration of kind models reads the                benches run the channel with the extracted core
   schematic, so layout parasitics at inn would pass               at every corner (not built yet)
   unseen
S3 fire held high for 1 us, or rising at a clock edge:    high     fire through two flip-flops, start on its
   read as a level the schedule is late, read by a plain           synchronised rising edge; pulse width and
   edge detector the fire can be lost, leaving code 7 on           latency stated; long pulses and random phases
   the near echo                                                   in the sequencer's bench
== ===================================================== ======== ==============================================

Review of the first landing
---------------------------

Held on the landed channel by reading its netlists and the echo waveform at tt, and by running
benches at supply crossings inside the corners.

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
L1 ff, 85 C, 1.62 V: the headroom bench reads -40.9 mV    high     PMOS cascodes at W/L 90/0.35 and a wider vcp
   (LNA output cascode XM6 in triode with the near echo            diode, so the 0.51 V above the echo's top is
   at code 0), thd -41.4 dB at code 7                              shared by the folding sources and cascodes at
                                                                   every corner; headroom and THD rows at both
                                                                   supplies
L2 echo at tt: a 17 to 28 mV spike, a few ns wide, on     medium   the Miller switch that opens at a step up
   the output at each code step                                    releases its channel charge onto the output;
                                                                   its gate now rises through a small current,
                                                                   so the loop absorbs the charge; the largest
                                                                   step glitch is an echo figure and own row
L3 100 us supply ramp at ss_cold: por falls at vdd =      medium   a supply detector holds the por timer cleared
   0.76 V                                                          until vdd passes about 1.1 to 1.5 V; own row
                                                                   on a 100 us ramp at every corner
L4 the design notes cite block-bench figures whose decks  low      block benches committed under benches/block/;
   are not in the repository                                       each figure names its bench and run
== ===================================================== ======== ==============================================

Review of the plan for the drawn core
-------------------------------------

One reviewer read the specification and the plan with its layout and model sections against the
kit's files and the landed design. Nothing was simulated.

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
T1 once the core is extracted its devices are renumbered, high     the headroom bench finds each stacked device
   so device probes drop out and the headroom minimum is           by the labelled nets on its drain, gate and
   taken over the other blocks alone                               source, and fails when one matches nothing
T2 a fault patched into cells/lna_core.spice alone moves  medium   the LNA fault is planted in `lna`, which stays
   no figure once every bench simulates the extraction             schematic
T3 kit mismatch puts the output offset near 72 mV at 3    medium   TGC input pair at five times and its loads at
   sigma at code 7, over the 60 mV budget                          three times their area, Miller capacitors
                                                                   scaled to hold the phase margin; own offset
                                                                   row over 30 fixed seeds and THD over 10
T4 the model's gain drifts with the MIM corner: gain     medium   the LNA's block run is driven through C0 and
   follows Cs/Cf with C0 fixed, so a drawn Cin held                the fit reads Cin and Cf at each corner from
   fixed gives +0.44 dB at cap low and -0.38 dB at cap             its gain and its input admittance; model_gain
   high, and a current-driven LNA run misreads the                 at every corner
   loop's pole
T5 a ladder slip at the low codes escapes every row: t0   medium   the planted TGC fault is at the code-7 tap
   at 39.5 or 37.5 units, or t1 at 31.5, gives steps               (8.5 units instead of 7.5: code 7 down about
   of 1.74 to 2.36 dB and a range of at least 13.98 dB             1 dB, a 1 dB step), caught by an own row on
                                                                   the model's smallest step
== ===================================================== ======== ==============================================

Review of the landings of the model and the drawn core
------------------------------------------------------

Held on the landed channel by reading its netlists, the LNA core's layout and extraction and the
echo waveform at tt, by running crossings inside the corners, and by grouping the `.noise`
contributions of the extracted core by net.

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
V1 the stretch noise row misses: 6.15 nV/rtHz at ss_hot   medium   LNA budget 5.6 nV/rtHz at the worst corner and
   and 6.17 at ff, 85 C, passives high, 1.62 V; the input          crossing, from the pair's and the folding
   pair takes 62.6 % of the output noise power, the                sources' current raised with their widths at
   folding sources 18.3 %                                          constant gm/ID; shares printed by a bench
V2 a fault planted in cells/tgc.spice alone moves no      medium   fault_tgc planted in cells/tgc.spice and
   figure once the benches simulate the TGC's extraction           layout/tgc.py together, the GDS remade
V3 signoff's own tables call every channel figure "met on low      every leaf drawn, then the strip
   the schematic", since three of four leaves have no
   layout
V4 a quarter of the LNA core's area holds no device       low      closed when the core is redrawn
V5 supply ripple reaches the output amplified: 37.4 dB    low      none in this round; a quiet supply for the LNA
   referred to the input at code 7, tt                             is work beyond the drawn channel
== ===================================================== ======== ==============================================

Review of the plan for the whole channel drawn
----------------------------------------------

One reviewer read the plan's section on the whole channel drawn, the cells and sign-off's rules.
Nothing was simulated.

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
W1 the cheap noise cures stop short: a tail-bias filter   medium   pair and folding-source current raised with
   gives 6 % of the noise power at best, lower gm/ID in            their widths at constant gm/ID, the pair's Cgs
   the folding sources and mirror about 4 % before the             counted in Cp/Cs; LNA 0.85 mA budget, channel
   headroom row's 20 mV at 1.62 V; 12 % is needed                  at most 2.0 mA
W2 benches that read a device by its instance name void   high     devices found by their labelled nets with a
   their rows once the block is extracted (the tap                 sum over fingers, or currents through 0 V
   switch in headroom.sp, the reference current in the             sources in the bench
   start-up and bias benches)
W3 the buffer's follower, in an isolated p-well with its  medium   the follower alone in its tub, the sink and
   body on out, cannot be interleaved with its sink; the           its diode outside; out's budget counts the tub
   tub adds about 45 fF on out
W4 fault_lna edits XM9 in cells/lna.spice, which moves    medium   plant it in cells/lna_in.spice and
   into the drawn leaf lna_in                                      layout/lna_in.py together
W5 the wiring between blocks enters no row once the wire  medium   the benches' fixture carries that wiring,
   estimates leave the cells                                       sized from the strip's extraction; noise and
                                                                   gain judged on the strip's flat extraction
== ===================================================== ======== ==============================================

Review of the drawn TGC's landing
---------------------------------

Held on the landed channel by reading the TGC's schematic and layout, the resized LNA core and its
noise shares, and the echo waveform at tt, by rerunning the crossings and the tgc_loop bench at
the one crossing that missed, by a transient of the code's return from 7 to 0, and by the supply,
sensor-spread and overload benches on the extracted blocks.

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
X1 tgc_loop at ss, 0 C, passives low, 1.98 V, code 1:     high     every bench fails when its log shows the
   gmin and source stepping failed, ngspice fell back to           transient operating point; every node gets a
   its transient operating point and left the LNA output           DC path at every code (the off Miller plates
   at 1.129 V; the bench printed 50.0 deg, which with a            nc0 to nc6 floated)
   true point is 75.9 deg
X2 supply ripple reaches the output more than before:     low      none in this round; the psrr rows still hold
   +4.8 dB at code 7, tt, on the extracted blocks
X3 THD at ff, 85 C, 1.62 V keeps the least margin:        low      none in this round; a more linear feedback
   -40.45 dB, set by the MOS feedback resistor                     resistor is later work
== ===================================================== ======== ==============================================

Review of the plan for transmit and receive
-------------------------------------------

One reviewer read the plan for sharing the column with a 10 V pulser, the cells and the bench
fixture. Nothing was simulated; the figures are hand estimates.

== ===================================================== ======== ==============================================
#  failing case                                           severity fix
== ===================================================== ======== ==============================================
Y1 the LNA is released into the transducer's ring: about  high     after tx falls, the shunt stays closed for
   0.6 V in series with C0 at the burst's end, 4 to 10            t_ring (0.25 to 0.35 us) so the ring flows to
   times the LNA's linear input 50 to 150 ns later                 vss; the LNA is released t_gap after it opens
Y2 receive rows judged without the pulser, whose 1 pF     medium   own rows tr_noise and tr_gain with the
   and the switch's 0.15 pF load the column: about 6.6             pulser's 1 pF on the column; channel budget
   nV/rtHz at ss_hot by estimate                                   2.2 mA
Y3 the switch's gate couples supply ripple into the       medium   its driver pulls up to a reservoir charged
   column, about -35 dB, as large as the channel's whole           from vdd through a res_high_po
   rejection
Y4 in_lv and the column held only by leakage, near vdd/4  medium   Rin from in_lv to vss that conducts at 0 V,
   in ngspice, which doubles the switch's resistance               10 to 50 MOhm; a row on in_lv's DC level
Y5 a fault on the shunt's gate moves in_lv by only tens   low      the planted fault leaves the series switch on
   of mV during the pulse                                          through the transmit, caught by tr_in_peak
== ===================================================== ======== ==============================================
