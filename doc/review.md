# Review table

One row for each finding of the design review of the plan (R1 to R7) and of its second review
(S1 to S3), with the test or run that shows it closed. Figures are from `make signoff` on the
schematic, at the four corners, unless another run is named. The findings themselves, with their
failing cases, are in doc/design_review.rst.

| # | finding | test or run | figure | state |
|---|---|---|---|---|
| R1 | TGC tap switches off at the 1.0 V level | switches are pfet_01v8_lvt 16/0.35; headroom bench, `ron_tap_ohm`, every corner; tgc_loop and noise at every corner | Ron 598 to 848 Ohm (848 at ss_cold); TGC margin at least 64.9 deg; noise at most 6.14 nV/rtHz | closed at the four corners on the schematic |
| R2 | PMOS stacked against 1.0 V without headroom | headroom bench with the near echo at code 0, own row `headroom` (at least 20 mV), every corner; table at ss_cold in doc/design-notes.md; thd and echo at ss_cold | least margin 64 mV at ss_cold, 39 mV at ff_hot; thd -47.1 dB and echo 39.07 dB at ss_cold | closed on the schematic; the bench found two devices in triode, both mended |
| R3 | TGC phase margin at code 0 with a fixed Miller capacitor | Miller capacitance selected by the code; tgc_loop, all eight codes, every corner | worst 64.9 deg (ff_hot) | open: met at the four corners on the schematic, to be closed with the corners (the crossings run and the extracted LNA core) |
| R4 | no margin on range and code-7 gain at ss_hot | ac at every corner; gain_mc, step_min_mc, step_max_mc (10 samples at tt) | range at least 14.20 dB; gain 39.14 to 40.76 dB; mismatch gain 39.93 to 40.09 dB | open: met at the four corners on the schematic, to be closed with the corners (the crossings run and the extracted LNA core) |
| R5 | LNA DC loop start-up and overload recovery | reset switches held by por; startup at every corner against the operating point at full supply; echo's `recovery_us`, own row `echo_recovery` | start-up at most 1.76 us; recovery at most 2.22 us | closed on the schematic |
| R6 | echo amplitude taken against the pre-fire baseline | windowed half peak-to-peak after the code step has settled; tests/test_measure.py, `test_echo_amplitudes_on_a_stepped_baseline` and `test_echo_window_that_holds_the_step_is_caught_by_amplitude` | known burst on a stepped baseline read within 1 % | closed |
| R7 | node `in` had no DC path | Rin (12.5 MOhm, six lvt PMOS in series) from `in` to vref; every bench's operating point | every bench converges; Rin is 0.5 % of the LNA noise power (LNA block bench, tt) | closed |
| S1 | reset left the PMUT node uncharged; start-up judged against the end of the run | second por switch from `in` to vref in `lna`; startup judges settling against the operating point at full supply | start-up at most 1.76 us | closed on the schematic |
| S2 | noise and passband limits of the extracted core judged on the schematic | lna_core layout, extraction and a kind-analog configuration (signoff/pending, `lna_core_layout`) | noise, f_low and f_high are schematic figures today | open: not built yet |
| S3 | fire pin with no synchroniser, level or edge undefined | two-flop synchroniser and rising-edge start in rtl/tgc_seq.sv; tb/tgc_seq_tb.sv with a 200-clock pulse, restarts and 200 pulses at random phases and widths | seq_tb failures 0, unknown outputs 0 | closed |
