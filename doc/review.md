# Review table

One row for each finding of the design reviews (R1 to R7, S1 to S3, L1 to L4, T1 to T5, V1 to V5,
W1 to W5, X1 to X3, Y1 to Y5), of the strip's own work (Z1 to Z4) and of the transmit/receive
work (AA1 to AA4), with the test or run that shows it closed. The rows closed before the whole channel was drawn (R1 to W1, X1 to X3) keep the
figures of the `make signoff` run that closed them, of 2026-12-22, with the LNA core and the TGC
extracted from their layouts and the buffer and bias block on their schematics. Rows V3, W2 to W5
and Z1 to Z4 name the strip's run: `signoff run` on each configuration in signoff/ (rousonic,
lna_core, tgc, lna_in, buf, bias, rx_channel) of 2026-12-22 on the tree that lands the strip, all
ending SIGNOFF PASS, with every leaf extracted. Crossing figures are
from `make crossings`, recorded in doc/crossings.md with its run. Model figures are from the
`model` bench in the same sign-off run. Rows Y1 to Y5 and AA1 to AA4 name the CI run on a clean
clone of this tree, 2026-12-23: `signoff run` on every configuration in signoff/, each ending
SIGNOFF PASS except signoff/rousonic.toml, which ends SIGNOFF OPEN with tr_noise alone unmet and
listed in signoff/pending; every leaf, the T/R switch among them, extracted. Their figures are
tabulated at every corner in doc/datasheet.md (Transmit and receive). A row that does not hold is
not called closed. The findings themselves, with their failing cases, are in
doc/design_review.rst.

| # | finding | test or run | figure | state |
|---|---|---|---|---|
| R1 | TGC tap switches off at the 1.0 V level | switches are pfet_01v8_lvt 16/0.35; headroom bench, `ron_tap_ohm` (the code-0 switch found by its nets on the extracted TGC), every corner; tgc_loop and noise at every corner and crossing | Ron 572 to 969 Ohm at both supplies of every corner (969 at ss_cold, 1.98 V); TGC margin at least 61.8 deg; noise at most 5.47 nV/rtHz | closed |
| R2 | PMOS stacked against 1.0 V without headroom | headroom bench with the near echo at code 0, own row `headroom` (at least 20 mV) at both supplies of every corner; thd and echo at ss_cold | least margin 35.2 mV (ff_hot, 1.62 V); thd -44.4 dB and echo 39.10 dB at ss_cold | closed |
| R3 | TGC phase margin at code 0 with a fixed Miller capacitor | Miller capacitance selected by the code; tgc_loop, all eight codes, every corner and every crossing, on the extracted TGC | worst 61.8 deg (ff_hot) at the corners; at the crossings see X1 and doc/crossings.md | closed |
| R4 | no margin on range and code-7 gain at ss_hot | ac at every corner and crossing; gain_mc, step_min_mc, step_max_mc (10 samples at tt) | range at least 14.40 dB; gain 39.16 to 40.94 dB; mismatch gain 40.06 to 40.20 dB | closed |
| R5 | LNA DC loop start-up and overload recovery | reset switches held by por; startup at every corner against the operating point at full supply; echo's `recovery_us`, own row `echo_recovery` | start-up at most 2.03 us; recovery at most 2.22 us | closed |
| R6 | echo amplitude taken against the pre-fire baseline | windowed half peak-to-peak after the code step has settled; tests/test_measure.py, `test_echo_amplitudes_on_a_stepped_baseline` and `test_echo_window_that_holds_the_step_is_caught_by_amplitude` | known burst on a stepped baseline read within 1 % | closed |
| R7 | node `in` had no DC path | Rin (12.5 MOhm, six lvt PMOS in series) from `in` to vref; every bench's operating point | every bench converges | closed |
| S1 | reset left the PMUT node uncharged; start-up judged against the end of the run | second por switch from `in` to vref in `lna`; startup judges settling against the operating point at full supply | start-up at most 2.03 us | closed |
| S2 | noise and passband limits of the extracted core judged on the schematic | layout/lna_core.py, signoff/lna_core.toml (SIGNOFF PASS: DRC, LVS, extraction); every channel bench simulates the extracted core | noise 4.56 to 5.47 nV/rtHz, f_low at most 0.35 MHz, f_high at least 25.0 MHz | closed |
| S3 | fire pin with no synchroniser, level or edge undefined | two-flop synchroniser and rising-edge start in rtl/tgc_seq.sv; tb/tgc_seq_tb.sv with a 200-clock pulse, restarts and 200 pulses at random phases and widths | seq_tb failures 0, unknown outputs 0 | closed |
| L1 | LNA output cascode in triode at ff, 85 C, 1.62 V | own rows `headroom` and `thd_supply` at 1.62 and 1.98 V at every corner; the crossings run | headroom 35.2 mV and thd -40.45 dB at ff_hot, 1.62 V | closed; the THD there has 0.45 dB of margin, set mostly by the MOS feedback resistor (doc/design-notes.md) |
| L2 | a spike on the output at every code step | echo bench's `glitch_mv`, own row `echo_glitch` (at most 10 mV); tests of the glitch measurement in tests/test_measure.py | 4.1 to 5.7 mV over the corners on the extracted TGC | closed |
| L3 | por released at a low supply on a slow ramp | supply detector in the bias block; startup_slow bench (100 us ramp), own row `startup_slow` at every corner and at every crossing | settled by the end of the ramp (0 us) at every corner | closed |
| L4 | figures without their benches | block benches benches/block/lna.sp, tgc.sp, buf.sp, bias.sp and lna_alone.sp; the design notes name a committed bench and its run for each figure | | closed |
| T1 | headroom blind to the extracted core | benches/post/headroom.py finds each stacked device by the labelled nets on its drain, gate and source in the netlist that is simulated, and fails when one matches nothing; tests/test_headroom.py (a device or cell missing fails) | LNA core and TGC margins read on their extractions at every corner and supply, least 35.2 mV | closed |
| T2 | an LNA fault in cells/lna_core.spice alone moves no figure | fault_lna patches `lna` (schematic): the input reset switch driven by por instead of porb; caught by the gain row in signoff's faults check | caught: gain 37.79 dB at ss_hot | closed |
| T3 | offset budget understated | TGC pair at five times and loads at three times their area; own row `offset` (30 fixed seeds at tt, 3 sigma about the mean, at most 60 mV) and `thd_mc` (10 samples), on the extracted pair's fingers | -47.2 to +42.3 mV; THD at worst -45.52 dB over the samples | met, with 21 % of the row's 60 mV left; the same seeds read -39.3 to +32.4 mV before the TGC's plate ties were added, which carry no DC current but shift the kit's per-instance mismatch draws (doc/design-notes.md, TGC) |
| T4 | the model's gain drifts with the MIM corner | the `model` bench drives the LNA's block run through C0 and fits Cin and Cf at each corner from its gain and input admittance (model/fit.py); tests/test_model_fit.py, `test_lna_reads_c_in_and_c_f_at_each_cap_corner` and `test_lna_cap_low_is_not_read_as_nominal`; row model_gain at every corner | model against transistors within 0.069 (ff_hot) to 0.099 dB (ss_cold) | closed |
| T5 | a ladder slip at the low codes escapes every row | fault_tgc (tests/faults/fault_tgc.patch): the code-7 tap switch on the node one unit above t7; fails the own row `model_step_min` in signoff's faults check | caught: the model's smallest step 1.01 to 1.19 dB at the four corners | closed |
| V1 | the stretch noise row misses | LNA pair 156/0.5 and folding sources 400/2 (1.3 and 1.25 times the current at the same gm/ID), tail mirror at L = 2; noise_stretch at every corner; the noise bench at every crossing (doc/crossings.md); the noise_shares bench with its own row `lna_noise_budget` | noise 4.56 to 5.47 nV/rtHz at the corners; the LNA's part at most 5.33 nV/rtHz against 5.6 | closed |
| V2 | a schematic-only TGC fault moves no figure once the TGC is drawn | fault_tgc planted in cells/tgc.spice and layout/tgc.py together, its [[fault]] remaking the GDS (`build = "make build"`), so the benches simulate the patched extraction and LVS still matches | caught by model_step_min: 1.01 to 1.19 dB at the four corners | closed |
| V3 | every channel figure "met on the schematic" | every leaf drawn (layout/lna_in.py, lna_core.py, tgc.py, buf.py, bias.py), each with its own configuration ending SIGNOFF PASS, and listed with its layout key in signoff/rousonic.toml, whose benches simulate all five extracted with the fixture's wiring between blocks | signoff's table for rousonic.toml reads every row "met", none "on the schematic" | closed |
| V4 | a quarter of the LNA core's area is empty | the core redrawn with the folding sources across its whole width and the feedback devices beside the cascodes; `lna_core.area_um2` in signoff/lna_core.toml | 83.4 x 87.9 um, 7331 um2, holding a pair 1.3 and folding sources 1.25 times wider than the 6484 um2 drawing | closed |
| V5 | supply ripple reaches the output amplified | own rows `psrr_code7` and `psrr_code0` (at least 30 dB) | 34.7 dB (ff_hot) and 32.5 dB (ss_hot) | open: no fix in this round; the rows hold |
| W1 | the cheap noise cures stop short | as V1, with `headroom` and `thd_supply` at both supplies of every corner and the idd row | headroom 35.2 mV and thd -40.45 dB at ff_hot, 1.62 V; 1.91 mA at tt against the channel's 2.0 mA budget | closed |
| W2 | benches that read a device by its instance name fail once their block is extracted | the headroom bench finds its devices by their nets (tests/test_headroom.py); benches/startup.sp and startup_slow.sp read the reference current through the 0 V source Vib_lna of benches/lib/channel_metered.spice, and benches/block/bias.sp through its own three sources; tests/test_channel_metered.py (the metered wiring against cells/rx_channel.spice; a crossed net, a missing or non-zero source fails) | on the extracted bias block: startup 1.74 to 2.05 us, startup_slow 0 us, headroom 34.8 mV (ff_hot, 1.62 V), bias_startup 0.91 to 1.33 us (signoff/bias.toml) | closed |
| W3 | the buffer's follower cannot be interleaved with its sink | layout/buf.py: the follower alone in a deep n-well tub with its body on out, the sink and its diode outside, interleaved; signoff/buf.toml, row buf_gain; fault_buf (the follower's body on vss in cells/buf.spice and layout/buf.py) | out 67.1 fF with the tub (budget 80); buf_gain -0.191 to -0.200 dB; fault_buf caught by buf_gain at -1.386 dB (ss_hot), every corner outside | closed |
| W4 | splitting `lna` breaks fault_lna | fault_lna plants the input switch's gate on por in cells/lna_in.spice and layout/lna_in.py together, rebuilt by `make build` (signoff's faults check of signoff/rousonic.toml) | caught by the gain row: 37.80 dB at ss_cold, 37.80 to 38.81 dB over the corners, two of four outside 38 to 42 dB | closed |
| W5 | the wiring between blocks enters no row | no cell holds a wire estimate; benches/lib/wiring.py writes the fixture's capacitors (benches/lib/wiring.spice) from the strip's and the leaves' extractions, and tests/test_wiring.py holds them to a fresh extraction in `make test`; signoff/rx_channel.toml judges noise and code-7 gain on the strip's flat extraction | strip: noise 4.61 to 5.52 nV/rtHz (ss_hot), gain 39.14 to 40.92 dB; channel on the leaves with the fixture: noise 5.52, gain 39.14 to 40.92 dB, tgc_pm 61.7 deg, echo_glitch 5.6 mV | closed |
| X1 | a figure came from a false operating point, and no bench noticed | every post step reads its deck's log and fails on "Transient op started", decks that print their own figures have a post step for that alone (benches/post/op_check.py), and the command benches check their own ngspice logs; tests/test_operating_point.py on the failing crossing's log; each off Miller plate tied to out by a small nfet on its switch's gate (XMk0 to XMk6), drawn in layout/tgc.py; tgc_loop at every corner and crossing | code 1 at ss, 0 C, passives low, 1.98 V: 75.9 deg at 31.9 MHz (50.0 deg on the false point); no log of the sign-off or the crossings run holds a transient operating point | closed |
| X2 | supply ripple reaches the output more than before | own rows `psrr_code7` and `psrr_code0` (at least 30 dB) | 34.7 dB (ff_hot) and 32.5 dB (ss_hot) | open: no fix in this round; the rows hold |
| X3 | THD at ff, 85 C, 1.62 V keeps the least margin | own row `thd_supply` at both supplies of every corner | -40.45 dB at ff_hot, 1.62 V | open: no fix in this round; a more linear feedback resistor is later work |
| Y1 | the LNA released into the transducer's ring | tr_switch holds Msh closed for t_ring after tx falls and releases hold t_gap after Msh opens; own rows `tr_in_peak` (at most 0.2 V), `tr_echo_2mm` and `tr_echo_1mm` (within 0.5 and 1 dB of the same echo with no transmit), tr_echo bench through the whole PMUT model driven by the pulser, every corner; `tr_t_ring` and `tr_t_gap` on the extracted switch | t_ring 254.6 (ff_hot) to 347.1 ns (ss_cold), t_gap 49.1 (ff_hot) to 63.3 ns (ss_hot); tr_in_peak 73.4 (ff_hot) to 83.6 mV (tt); tr_echo_2mm -0.02 to +0.03 dB, tr_echo_1mm -0.21 (ff_hot) to -0.49 dB (ss_cold) | closed |
| Y2 | receive rows judged without the pulser on the column | own rows `tr_noise` (at most 6 nV/rtHz) and `tr_gain` (38 to 42 dB), tr_rx bench with the idle pulser's 1 pF on the column, every corner | tr_gain 38.28 (ss_cold) to 39.96 dB (ff_hot); tr_noise 5.46 to 5.69 nV/rtHz at tt, ss_cold and ff_hot, 6.60 at ss_hot; three recorded attempts (doc/design-notes.md, T/R switch) | gain closed; noise open, in signoff/pending |
| Y3 | the T/R switch's gate couples supply ripple into the signal node | rx's driver pulls up to a reservoir (four res_high_po units of 25 um and a 3.2 pF MIM) and down to vss directly; own rows `psrr_code0` and `psrr_code7` (at least 30 dB) with Mtr in the path and rx from the reservoir, psrr bench, every corner | psrr_code0 32.1 (ss_hot) to 33.1 dB, psrr_code7 34.1 (ff_hot) to 35.3 dB | closed |
| Y4 | in_lv and the column held only by leakage | Rin from in_lv to vss, six nfet_01v8 of 0.5/20 um with their gates from a replica; own row `lna_in_rin` (10 to 50 MOhm) on the extracted input network (signoff/lna_in.toml); own row `in_lv_dc` (at most 20 mV), tr_rx bench, every corner | Rin 18.1 (ff_hot) to 33.4 MOhm (ss_hot), 20.4 at tt; at the crossings 14.0 to 33.4 MOhm by hand (doc/design-notes.md, Input network at vss); in_lv_dc 0.0 mV at every corner | closed |
| Y5 | the planted T/R fault would not be caught by the row named for it | fault_tr (tests/faults/fault_tr.patch): rx's driver on por instead of tx, in cells/tr_switch.spice and layout/tr_switch.py alike, so that Mtr stays on through the transmit; `fails = "spec:tr_in_peak"` in signoff/rousonic.toml's faults check | caught: tr_in_peak 0.54 to 0.88 V (ff_hot) with the fault, at every corner | closed |
| Z1 | the strip cannot land on lna_in's por: its gate strap sits beside porb's met2 | layout/rx_channel.py checks every via stack that lands on a leaf against the leaf's metal and stopped there; lna_in's gate bar now runs on to a contact of its own right of the driver, with por on met3 (doc/design-notes.md, Strip) | lna_in LVS and DRC pass (signoff/lna_in.toml); strip LVS and DRC pass | closed |
| Z2 | fault_lna misses the gain row at the typical corner | the switch's 2.4 kOhm beside C0 and Cin (1.53 kOhm at 7.58 MHz) costs about 1.8 dB; the fault is caught at the slow corners (W4) | 38.34 dB at tt on a patched copy (doc/design-notes.md, LNA input network); 37.80 dB at ss_cold in the faults check | closed: caught at the slow corners, inside the window at tt and ff_hot |
| Z3 | the strip's LEF gives each supply pin as one segment of its rail | Magic's `lef write -hide` (layout/lef.tcl) takes the piece of the rail between two via stacks that holds the label and covers the rest with obstructions; signoff's lef check passes | vss pin 0.2 to 2.0 um x 140.46 to 257.17 um on met5, vdd 3.4 to 5.4 x 104.82 to 160.65 um on met4, of a 281.77 um rail | open: enough to connect, not the whole rail |
| Z4 | the bias lines and por run the strip's length on met5 | por, ib_lna, ib_tgc and ib_buf leave the bias block beside the core and reach the TGC and the buffer 120 to 210 um away; benches/lib/wiring.spice carries their capacitance | por 32.8 fF, ib_lna 15.5 fF, ib_tgc 21.9 fF, ib_buf 33.1 fF; startup and the psrr rows hold (rousonic run) | closed |
| AA1 | the held LNA core sampled the transmit's residue through its weak reset switch, and its release left that charge on Cf, into the echoes | lna_core's reset switch (on hold) in two fingers of 0.42/0.5 um with a half-size dummy on inn driven the other way (cells/lna_core.spice, XM22 and XM23); own row `tr_recovery` (at most 1 us), tr_recovery bench, every corner | without the dummy a 20 mV step at the output at code 7 when hold falls and tr_recovery 0.80 us at tt, 0.30 us with it (schematic lna_core and tr_switch, doc/design-notes.md, LNA core reset after a transmit); tr_recovery 0.37 (ss_hot) to 0.56 us (ff_hot) on the extracted channel | closed |
| AA2 | the reservoir's droop after rx rose moved in_lv's charge for 0.3 us | Mtr's gate charge droops the 3.2 pF reservoir by about 70 mV when rx rises, and Rr refills it in about 0.3 us, after hold has fallen; a pfet bypass (XMb, on holdb) refills it from vdd while the LNA is held and opens with hold (cells/tr_switch.spice, layout/tr_switch.py); own row `tr_recovery` | tr_recovery at tt 1.98 us with the core's dummy and without the bypass, 0.30 us with both (schematic tr_switch and lna_core, doc/design-notes.md, T/R switch); tr_recovery 0.37 (ss_hot) to 0.56 us (ff_hot) on the extracted channel | closed |
| AA3 | ring timer outside its window at the crossings, echoes lost | both timers on one RC ramp, references ratioed to vdd with a pnp share; T/R rows at 20 crossings (doc/crossings.md) | t_ring 253 to 348 ns; echoes within 0.59 dB | closed |
| AA4 | the strip's vref pin moved to met5, since the T/R switch fills the strip's bottom edge on met3 | layout/rx_channel.py takes vref from the bottom edge on met5; the strip's LEF check (9 pins) and the datasheet's pin table, which stops unless the LEF's pins are those of cells/rx_channel.spice (tests/test_datasheet.py) | the strip 191.28 x 365.54 um; signoff/rx_channel.toml SIGNOFF PASS | closed |
