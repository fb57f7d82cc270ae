# Rousonic receive channel

Rousonic is a low-noise receive channel for a monolithic PMUT-on-CMOS ultrasound imager, designed
at transistor level on SKY130. One channel serves one column of a pulse-echo array imaging through
1 to 5 mm of liquid. It amplifies the PMUT's echo at 7.58 MHz with about 26 to 40 dB of gain, stepped in
2 dB steps by a sequencer while the echo comes back, and drives a 2 pF ADC input.

The channel is a capacitive-feedback transimpedance LNA on a single-stage folded-cascode OTA, whose
DC point is set by a long-channel MOS feedback resistor, followed by a non-inverting TGC with a
res_high_po ladder, an nfet_01v8_lvt source follower and a beta-multiplier reference. The
SystemVerilog sequencer `tgc_seq` steps the gain code during an echo.

```
        PMUT (bench)              rx_channel
  Vs --C0--+--- in --+--||Cin--- inn -+-[ lna_core: folded-cascode OTA ]-- lna_out --+
  (Lm Cm Rm)         |                |   + input = vref                             |
                 Rin (lvt PMOS,       +---- Cf ----+-- Rfb (long lvt PMOS) ----------+
                 12.5 MOhm, vref)     +---- reset switch, closed while por is high --+
                 reset switch to vref                                                |
                 while por is high                                                   |
        lna_out --> [ tgc: two-stage Miller OTA, + input; - input from a ladder tap ] --> tgc_out
                    [ res_high_po ladder tgc_out..vref, 8 taps, 8 pfet_01v8_lvt switches ]
                    [ decoder from code[2:0]: selects the tap and the Miller capacitor ]
        tgc_out --> [ buf: nfet_01v8_lvt follower, body to source ] --> out --|| 2 pF (ADC)
        [ bias: beta multiplier + start-up ] --> ib_lna, ib_tgc, ib_buf, por
  clk, rst_n, fire, n_step[7:0] --> [ tgc_seq (SystemVerilog) ] --> code[2:0]
```

## Results

Every channel figure below comes from one run of `make signoff` (`signoff run
signoff/rousonic.toml`) on 2026-12-21. Each channel bench simulates the LNA core extracted from
its layout (capacitance only) with the TGC, buffer and bias block on their schematics, which the
source column calls "extracted LNA core"; signoff's own tables call such a figure schematic,
since three listed blocks have no layout. The corners
are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C),
with resistors and capacitors at their high corner with ss and their low corner with ff. Noise is
a `.noise` result.

| figure | limit | tt | worst (corner) | source |
|---|---|---|---|---|
| input-referred noise at 7.58 MHz, code 7 | at most 10 nV/rtHz | 5.05 | 6.15 (ss_hot) | extracted LNA core |
| gain at 7.58 MHz, code 7 | 38 to 42 dB | 40.15 | 39.18 (ss_hot), 40.95 (ff_hot) | extracted LNA core |
| smallest, largest gain step | 1.6 to 2.4 dB | 1.95, 2.14 | 1.94 (ff_hot), 2.17 (ss_hot) | extracted LNA core |
| gain range, code 7 over code 0 | at least 13.5 dB | 14.42 | 14.31 (ff_hot) | extracted LNA core |
| lower, upper -3 dB point at code 7 | below 2 MHz, above 11 MHz | 0.23, 34.4 MHz | 0.35 (ff_hot), 25.3 MHz (ss_hot) | extracted LNA core |
| THD at 0.4 Vpp out, 7.58 MHz, code 7 | at most -40 dB | -47.2 | -45.0 (ss_hot) | extracted LNA core |
| idle supply current, from a transient | at most 2.5 mA at tt | 1.76 (3.16 mW) | | extracted LNA core |
| echo gain through the PMUT model, code 7 | 38 to 42 dB | 40.08 | 39.11 (ss_hot), 40.87 (ff_hot) | extracted LNA core |
| echo-to-echo steps (own rows) | 1.6 to 2.4 dB | 1.95 to 2.14 | 1.94 (ff_hot), 2.17 (ss_hot) | extracted LNA core |
| recovery after a 10x overload echo (own row) | at most 3 us | 1.54 | 2.21 (ss_cold) | extracted LNA core |
| largest output glitch at a code step (own row) | at most 10 mV | 4.98 | 7.44 (ff_hot) | extracted LNA core |
| LNA loop phase margin | at least 60 deg | 74.0 | 72.7 (ss_cold) | extracted LNA core |
| TGC loop phase margin, worst code | at least 60 deg | 66.2 | 61.9 (ff_hot) | extracted LNA core |
| start-up after a 1 us supply ramp | at most 10 us | 1.50 | 1.78 (ss_cold) | extracted LNA core |
| start-up after a 100 us supply ramp, from its end (own row) | at most 10 us | 0 | 0 | extracted LNA core |
| least saturation margin, near echo at code 0, 1.62 and 1.98 V (own row) | at least 20 mV | 57.2 | 37.2 (ff_hot, 1.62 V) | extracted LNA core |
| THD at 1.62 and 1.98 V (own row) | at most -40 dB | -45.7 | -41.0 (ff_hot, 1.62 V) | extracted LNA core |
| output offset at code 7, no trim, mean -/+ 3 sigma over 30 samples, tt (own row) | within +/-60 mV | -53.2 to +44.9 | | extracted LNA core |
| THD over 10 mismatch samples, tt (own row) | at most -40 dB | -47.9 to -46.3 | | extracted LNA core |
| gain at code 7 over 10 mismatch samples, tt | 38 to 42 dB | 40.11 to 40.22 | | extracted LNA core |
| smallest, largest step over 10 mismatch samples, tt | 1.6 to 2.4 dB | 1.94, 2.17 | | extracted LNA core |
| sequencer bench: failed checks, unknown outputs | 0, 0 | 0, 0 | | RTL in Icarus |
| noise, stretch goal | at most 6 nV/rtHz | 5.05 | 6.15 (ss_hot), missed | extracted LNA core |
| supply rejection at 7.58 MHz referred to the input, code 7 and code 0 (own rows) | at least 30 dB | 37.4, 34.2 | 36.8 (ff_hot), 32.7 (ss_hot) | extracted LNA core |
| model against transistors: gain difference at 7.58 MHz, code 7 | at most 0.5 dB | 0.075 | 0.090 (ss_cold) | model fitted at the corner, against the extracted LNA core |
| model: smallest, largest gain step (own rows) | 1.6 to 2.4 dB | 1.95, 2.14 | 1.94 (ff_hot), 2.17 (ss_hot) | model |
| model: gain range, code 7 over code 0 (own row) | at least 13.5 dB | 14.43 | 14.31 (ff_hot) | model |
| sequencer: worst setup and hold slack, slow and fast corners, 5% derate, 40 MHz | at least 0 ns | 1.38, 0.113 | | routed sequencer, stock flow |
| sequencer: detailed-route violations | 0 | 0 | | routed sequencer, stock flow |

The LNA core was resized for the stretch noise row after that run (doc/design-notes.md, LNA), so
the table above gives the earlier core's figures until the next run of `make signoff`. The
resized core's layout (layout/lna_core.py, picture in doc/img/lna_core_layout.png) is 83.4 x
87.9 um (7331 um2). `signoff run signoff/lna_core.toml` ends SIGNOFF PASS: no DRC error in the
KLayout deck or Magic's full rules, an LVS match, and the LNA's own noise through C0 on the
extracted core, 4.15 to 5.29 nV/rtHz over the corners (benches/block/lna_alone.sp, at most 6.5).
The extraction puts 29 fF of wiring on inn and 58 fF on out. On the extracted core the channel's
noise reads 4.56 (tt) to 5.47 nV/rtHz (ss_hot) at the corners and 5.52 at ff, 85 C, passives
high, 1.62 V, the worst crossing (`signoff sim` of the noise bench with signoff/rousonic.toml
and benches/block/crossings.toml); the core's schematic reads 5.40 at ss_hot, so the layout adds
0.07 nV/rtHz.

The noise_shares bench, which has no row, splits the output noise power at 7.58 MHz, code 7, by
group of devices (`signoff sim signoff/rousonic.toml noise_shares --corner ss_hot`, extracted LNA
core): at ss_hot the input pair takes 62.8 %, the folding sources 18.3 %, the NMOS mirror 6.7 %,
the tail with its bias 6.3 % and the TGC 3.5 %; doc/design-notes.md (Noise shares) has every
group at the four corners.

The TGC's layout (layout/tgc.py, picture in doc/img/tgc_layout.png) is 159.5 x 125.6 um
(20030 um2): the two nmos rows (tail and sink interleaved, the input pair common centroid) and
the pmos rows (loads interleaved, second stage, bias mirror) at the left; the 81 ladder units in
9 rows with a dummy at each end, the tap switches in a column beside them; the Miller capacitors
in one row above with their switches over them; the decoder and the Miller drivers in a row at the
top. `signoff run signoff/tgc.toml` ends SIGNOFF PASS: DRC in both decks, LVS, extraction, and
the TGC's code-7 gain on benches/block/tgc.sp, 19.65 dB at worst (ss_cold) against the
architecture's 19.55 dB; its fault_tgc_layout is caught by LVS. On that bench the drawn TGC's
steps and range stay within 0.01 dB of its schematic at ss_cold and ff_hot. The extraction puts
36.0 fF on inm, over its 30 fF budget (doc/design-notes.md, TGC).

With the TGC's layout key in signoff/rousonic.toml, these channel benches were rerun on the
extracted TGC and LNA core together on 2026-12-22 with `signoff sim signoff/rousonic.toml BENCH
--corner tt,ss_cold,ss_hot,ff_hot` (not through `make signoff`; the table above is the earlier
run's). Worst figures, with their corner:

| rows | worst on the extracted TGC and LNA core |
|---|---|
| gain, step_min, step_max, range | 39.15 dB (ss_hot) and 40.96 dB (ff_hot); 1.950 dB (ff_hot); 2.204 dB (ss_hot); 14.41 dB (ff_hot) |
| f_low, f_high | 0.349 MHz (ff_hot); 24.1 MHz (ss_cold) |
| gain_mc, step_min_mc, step_max_mc (10 samples a corner) | 39.05 to 41.02 dB; 1.929 dB; 2.220 dB |
| tgc_pm | 61.6 deg (ff_hot, code 7) |
| echo, echo_step_min, echo_step_max, echo_glitch, echo_recovery | 39.07 dB (ss_hot); 1.947 dB (ff_hot); 2.204 dB (ss_hot); 5.67 mV (ff_hot); 2.23 us (ss_cold) |
| offset (30 samples, tt) | -38.5 to +31.7 mV at 3 sigma |
| thd, thd_supply, thd_mc | -44.0 dB (ss_hot); -40.43 dB (ff_hot, 1.62 V); -45.6 dB over 6 of the 10 samples at tt (the run was stopped there) |
| noise, noise_stretch | 6.15 nV/rtHz (ss_hot), the stretch row still missed as before |
| idd | 1.76 mA at tt |
| psrr_code7, psrr_code0 | 36.8 dB (ff_hot); 33.0 dB (ss_hot) |
| model_gain, model_step_min, model_step_max, model_range | 0.099 dB (ss_cold); 1.950 dB (ff_hot); 2.204 dB (ss_hot); 14.41 dB (ff_hot) |

The committed headroom bench stops on the extracted TGC, since it reads the tap switch's
on-resistance by instance name (`@m.xdut.xtgc.xms0...`); with that line taken out of a copy, it
reads 37.2 mV at ff_hot, 1.62 V (the LNA core's XM6, as before) and at least 96.8 mV on every TGC
device at ss_cold and ff_hot, 1.62 V, the only crossings run. fault_tgc, now planted in
cells/tgc.spice and layout/tgc.py together, passes LVS and reads 1.18 dB on model_step_min at
ss_cold.

The crossings of supply, temperature and passives were run once outside CI (`make crossings`);
doc/crossings.md holds their tables and names the run. Every specification row run there holds
at every crossing. The stretch noise row was missed at the hot crossings by the earlier core
(6.17 nV/rtHz at worst), and the TGC block's upper -3 dB point misses its 30 MHz budget at the
slow ones (20.8 MHz at worst), which `signoff/pending` lists.

In the `make signoff` run of the table, `signoff run signoff/rousonic.toml` and `signoff run
signoff/lna_core.toml` both end SIGNOFF PASS. The four planted faults are caught by signoff's
faults check: fault_lna (the LNA's input reset switch on por instead of porb, caught by the gain
row), fault_tgc (the code-7 tap switch one ladder unit too high, caught by the model's smallest
step), fault_logic (the sequencer's step counter compared one count late, caught by seq_tb) and
fault_layout (an LNA core finger's drain on the wrong net, caught by LVS).

The Verilog-A model (model/rx_channel.va, doc/model.md) takes its parameters at each corner from
the block benches in the `model` command bench, and agrees with the transistor channel within
0.061 to 0.090 dB at code 7. It is the channel's small-signal response, its input noise and its
clipping; it has no distortion below clipping, and its clipping is symmetric at the nearer end of
the output's range. `make records` runs the records too long for transistors through it (echoes
from 1 to 5 mm with the sequencer's schedule, a long spectrum at code 7), outside CI; doc/model.md
holds their results.

The datasheet, doc/datasheet.md with its curves in doc/img/, is generated by `make datasheet`
(doc/img/datasheet.py, beside the curves it draws) from the channel's run and the run of each drawn
block, and gives every row with its minimum, typical and maximum and what it was simulated on, and
each drawn block's size with its picture.

signoff/pending holds one item, beyond the specification's rows: the TGC block's upper -3 dB
point against the architecture's 30 MHz budget, 20.8 MHz at ss_cold. Three recorded attempts
(doc/design-notes.md, TGC) reached 30.6 MHz only by missing the own row echo_glitch.

## Commands

The main job, an echo through the whole channel at the typical corner, printing its figures:

    make echo

The tests of the project's own measurement code:

    make test

CI (`.ci/run`) installs what it uses, builds the sequencer and the LNA core's GDS, runs
`make test`, then `make signoff`, which runs `signoff run` on each configuration in `signoff/`
(the channel in rousonic.toml, the drawn LNA core in lna_core.toml), and prints
`signoff/pending`. One bench at one corner is `make sim-ac CORNER=ss_cold`; `make crossings`
runs the block and channel benches at the crossings and writes doc/crossings.md; `make sizing`
sweeps the gm/ID tables again. `make flow` runs the sequencer through the stock OpenROAD flow into
build/flow; `make records` runs the long records through the model; `make datasheet` writes
doc/datasheet.md and its curves from the last `make signoff`.

## Tools

ngspice 45 with XSPICE's `d_cosim` and Icarus Verilog 13 (`ivlng`), the SKY130 kit under
`$PDK_ROOT` (sky130A, `libs.tech/combined` models), Magic, Netgen and KLayout for the drawn core,
OpenVAF for the model, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys for the
sequencer, Python 3 with numpy, pytest, gdstk and matplotlib, GNU make, and the sign-off command
`signoff`. `signoff` is the project's sign-off: the last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that fails is on the pending list.

## Ports of rx_channel

| port | direction | level | function |
|---|---|---|---|
| in | analog in | 1.0 V DC | PMUT electrode; held at vref by Rin, and by a switch while por is high |
| out | analog out | 0.45 V DC at tt | to the ADC input (2 pF) |
| vref | supply | 1.0 V | reference from the board, 100 nF to ground at the pin |
| code0, code1, code2 | digital in | 0 / vdd | TGC code, code 0 = 6 dB, code 7 = 20 dB |
| vdd, vss | supply | 1.62 to 1.98 V | |

## Sequencer

`tgc_seq` (rtl/tgc_seq.sv) steps the code 0, 1, ... 7 every `n_step` clock cycles after a rising
edge on `fire`, then holds 7. `n_step` = 0 counts as 256. A new rising edge of `fire` during a
sweep restarts it at code 0, and `rst_n` low gives code 0. `fire` has no timing relation to
`clk`: it passes through two flip-flops before the edge detect, so it must be high for at least
two clock periods and low for two between fires. The code goes to 0 on the third or fourth rising
clock edge after `fire` rises, and code k follows k `n_step` periods later. `n_step` is sampled
when the sweep starts. Outputs are registered. The stock OpenROAD flow (flow/tgc_seq, sky130hd)
routes it with a 25 ns (40 MHz) clock at its slow and fast corners with a 5% derate: 167 cells,
1388 um2 of cells in a 60 x 60 um die; the flow's LVS and a DRC of its GDS are not run.

| port | direction | function |
|---|---|---|
| clk | in | clock (40 MHz in the echo bench) |
| rst_n | in | asynchronous reset, active low |
| fire | in | starts a sweep on its rising edge |
| n_step[7:0] | in | clock cycles a step |
| code[2:0] | out | TGC code |

## Repository

| path | contents |
|---|---|
| cells/ | one block a file: lna_core, lna, tgc, buf, bias, rx_channel |
| benches/ | ngspice decks, one a figure group; lib/ holds the PMUT model, the bench supplies and the channel's fixture; post/ the measurement code; block/ the block benches and the crossings configuration; model/ the model bench and the long records |
| layout/ | lna_core.py, the gdstk script that draws the LNA core |
| model/ | rx_channel.va, the channel's Verilog-A model, and fit.py, which fits it from block runs |
| flow/ | the sequencer's stock-flow configuration, constraints, run script and report reader |
| rtl/, tb/ | the sequencer and its self-checking bench |
| sizing/ | gm/ID tables swept from ngspice and the script that sweeps them |
| signoff/ | configurations of the channel and the drawn LNA core, the locked limits and the pending list |
| tests/ | tests of the measurement code; cases/ their inputs; faults/ the planted faults' patches |
| doc/ | the datasheet (generated), the model, design notes, the crossings, the review table, the design review; img/ the datasheet's curves, the model's records, the layout's picture and lna_core_layout.py, which draws it from the built GDS (`$PYTHON_EXE doc/img/lna_core_layout.py`) |
