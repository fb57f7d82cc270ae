# Review table

One row for each finding of the design reviews (R1 to R7, S1 to S3, L1 to L4, T1 to T5), with the
test or run that shows it closed. Channel figures are from `make signoff` (`signoff run
signoff/rousonic.toml`) of 2026-12-21 at the four corners, with the extracted LNA core and the
TGC, buffer and bias block on their schematics, unless another run is named. Crossing figures are
from `make crossings` of the same day, recorded in doc/crossings.md. Model figures are from the
`model` bench in the same run. The findings themselves, with their failing cases, are in
doc/design_review.rst.

| # | finding | test or run | figure | state |
|---|---|---|---|---|
| R1 | TGC tap switches off at the 1.0 V level | switches are pfet_01v8_lvt 16/0.35; headroom bench, `ron_tap_ohm`, every corner; tgc_loop and noise at every corner and crossing | Ron 574 to 961 Ohm at both supplies of every corner (961 at ss_cold, 1.98 V); TGC margin at least 61.9 deg; noise at most 6.15 nV/rtHz | closed |
| R2 | PMOS stacked against 1.0 V without headroom | headroom bench with the near echo at code 0, own row `headroom` (at least 20 mV) at both supplies of every corner; thd and echo at ss_cold | least margin 37.2 mV (ff_hot, 1.62 V); thd -45.8 dB and echo 39.11 dB at ss_cold | closed |
| R3 | TGC phase margin at code 0 with a fixed Miller capacitor | Miller capacitance selected by the code; tgc_loop, all eight codes, every corner and every crossing | worst 61.9 deg (ff_hot) | closed with the crossings run and the extracted LNA core |
| R4 | no margin on range and code-7 gain at ss_hot | ac at every corner and crossing; gain_mc, step_min_mc, step_max_mc (10 samples at tt) | range at least 14.31 dB; gain 39.18 to 40.95 dB; mismatch gain 40.11 to 40.22 dB | closed with the crossings run and the extracted LNA core |
| R5 | LNA DC loop start-up and overload recovery | reset switches held by por; startup at every corner against the operating point at full supply; echo's `recovery_us`, own row `echo_recovery` | start-up at most 1.78 us; recovery at most 2.21 us | closed |
| R6 | echo amplitude taken against the pre-fire baseline | windowed half peak-to-peak after the code step has settled; tests/test_measure.py, `test_echo_amplitudes_on_a_stepped_baseline` and `test_echo_window_that_holds_the_step_is_caught_by_amplitude` | known burst on a stepped baseline read within 1 % | closed |
| R7 | node `in` had no DC path | Rin (12.5 MOhm, six lvt PMOS in series) from `in` to vref; every bench's operating point | every bench converges | closed |
| S1 | reset left the PMUT node uncharged; start-up judged against the end of the run | second por switch from `in` to vref in `lna`; startup judges settling against the operating point at full supply | start-up at most 1.78 us | closed |
| S2 | noise and passband limits of the extracted core judged on the schematic | layout/lna_core.py, signoff/lna_core.toml (SIGNOFF PASS: DRC, LVS, extraction); every channel bench simulates the extracted core | noise 5.05 to 6.15 nV/rtHz, f_low at most 0.35 MHz, f_high at least 25.3 MHz | closed |
| S3 | fire pin with no synchroniser, level or edge undefined | two-flop synchroniser and rising-edge start in rtl/tgc_seq.sv; tb/tgc_seq_tb.sv with a 200-clock pulse, restarts and 200 pulses at random phases and widths | seq_tb failures 0, unknown outputs 0 | closed |
| L1 | LNA output cascode in triode at ff, 85 C, 1.62 V | own rows `headroom` and `thd_supply` at 1.62 and 1.98 V at every corner; the crossings run | headroom 37.2 mV and thd -40.97 dB at ff_hot, 1.62 V | closed; the THD there has 1 dB of margin, set mostly by the MOS feedback resistor (doc/design-notes.md) |
| L2 | a spike on the output at every code step | echo bench's `glitch_mv`, own row `echo_glitch` (at most 10 mV); tests of the glitch measurement in tests/test_measure.py | 3.9 to 7.4 mV over the corners, 17.8 to 50.6 mV before | closed |
| L3 | por released at a low supply on a slow ramp | supply detector in the bias block; startup_slow bench (100 us ramp), own row `startup_slow` at every corner and at every crossing | settled by the end of the ramp (0 us) everywhere; por releases at 1.13 to 1.52 V | closed |
| L4 | figures without their benches | block benches benches/block/lna.sp, tgc.sp, buf.sp, bias.sp and lna_alone.sp; the design notes name a committed bench and its run for each figure | | closed |
| T1 | headroom blind to the extracted core | benches/post/headroom.py finds each stacked device by the labelled nets on its drain, gate and source in the netlist that is simulated, and fails when one matches nothing; tests/test_headroom.py (a device or cell missing fails) | LNA core margins read on the extraction at every corner and supply, least 37.2 mV | closed |
| T2 | an LNA fault in cells/lna_core.spice alone moves no figure | fault_lna patches `lna` (schematic): the input reset switch driven by por instead of porb; caught by the gain row in signoff's faults check | caught | closed |
| T3 | offset budget understated | TGC pair at five times and loads at three times their area; own row `offset` (30 fixed seeds at tt, 3 sigma about the mean, at most 60 mV) and `thd_mc` (10 samples) | -53.2 to +44.9 mV; THD at worst -46.3 dB over the samples | met; the estimate leaves 11 % to the row's 60 mV, short of the 20 % allowed for the spread of a 30-sample estimate (doc/design-notes.md) |
| T4 | the model's gain drifts with the MIM corner | the `model` bench drives the LNA's block run through C0 and fits Cin and Cf at each corner from its gain and input admittance (model/fit.py); tests/test_model_fit.py, `test_lna_reads_c_in_and_c_f_at_each_cap_corner` and `test_lna_cap_low_is_not_read_as_nominal`; row model_gain at every corner | model against transistors within 0.061 (ff_hot) to 0.090 dB (ss_cold); the fit tests pass | closed |
| T5 | a ladder slip at the low codes escapes every row | fault_tgc (tests/faults/fault_tgc.patch): the code-7 tap switch on the node one unit above t7; fails the own row `model_step_min` (the model's smallest step, fitted from the patched TGC's block run) in signoff's faults check | caught: the model's smallest step 1.00 to 1.15 dB at the four corners | closed |
