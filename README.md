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

Every channel figure below comes from one run of `make signoff` (`signoff run` on
signoff/lna_core.toml, signoff/rousonic.toml and signoff/tgc.toml) on 2026-12-22, on the design
of this commit. Each channel bench simulates the LNA core and the TGC extracted from their
layouts (capacitance only) with the buffer and the bias block on their schematics, which the
source column calls "extracted LNA core and TGC"; signoff's own tables still call such a figure
schematic, since two listed blocks have no layout. The corners are tt (1.8 V, 27 C), ss_cold
(1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at
their high corner with ss and their low corner with ff. Noise is a `.noise` result.

| figure | limit | tt | worst (corner) | source |
|---|---|---|---|---|
| input-referred noise at 7.58 MHz, code 7 | at most 10 nV/rtHz | 4.56 | 5.47 (ss_hot) | extracted LNA core and TGC |
| noise, stretch goal | at most 6 nV/rtHz | 4.56 | 5.47 (ss_hot), met | extracted LNA core and TGC |
| the LNA's own part of that noise (own row) | at most 5.6 nV/rtHz | 4.45 | 5.33 (ss_hot) | extracted LNA core and TGC |
| gain at 7.58 MHz, code 7 | 38 to 42 dB | 40.13 | 39.16 (ss_hot), 40.94 (ff_hot) | extracted LNA core and TGC |
| smallest, largest gain step | 1.6 to 2.4 dB | 1.97, 2.16 | 1.95 (ff_hot), 2.20 (ss_hot) | extracted LNA core and TGC |
| gain range, code 7 over code 0 | at least 13.5 dB | 14.56 | 14.40 (ff_hot) | extracted LNA core and TGC |
| lower, upper -3 dB point at code 7 | below 2 MHz, above 11 MHz | 0.23, 34.7 MHz | 0.35 (ff_hot), 25.0 MHz (ss_hot) | extracted LNA core and TGC |
| THD at 0.4 Vpp out, 7.58 MHz, code 7 | at most -40 dB | -46.2 | -44.1 (ss_hot) | extracted LNA core and TGC |
| idle supply current, from a transient | at most 2.5 mA at tt | 1.91 (3.44 mW) | | extracted LNA core and TGC |
| echo gain through the PMUT model, code 7 | 38 to 42 dB | 40.07 | 39.09 (ss_hot), 40.86 (ff_hot) | extracted LNA core and TGC |
| echo-to-echo steps (own rows) | 1.6 to 2.4 dB | 1.97 to 2.16 | 1.95 (ff_hot), 2.20 (ss_hot) | extracted LNA core and TGC |
| recovery after a 10x overload echo (own row) | at most 3 us | 1.55 | 2.22 (ss_cold) | extracted LNA core and TGC |
| largest output glitch at a code step (own row) | at most 10 mV | 4.03 | 5.74 (ff_hot) | extracted LNA core and TGC |
| LNA loop phase margin | at least 60 deg | 68.9 | 66.2 (ss_cold) | extracted LNA core and TGC |
| TGC loop phase margin, worst code | at least 60 deg | 66.5 | 61.8 (ff_hot) | extracted LNA core and TGC |
| start-up after a 1 us supply ramp | at most 10 us | 1.73 | 2.03 (ss_cold) | extracted LNA core and TGC |
| start-up after a 100 us supply ramp, from its end (own row) | at most 10 us | 0 | 0 | extracted LNA core and TGC |
| least saturation margin, near echo at code 0, 1.62 and 1.98 V (own row) | at least 20 mV | 68.8, 99.4 | 35.2 (ff_hot, 1.62 V) | extracted LNA core and TGC |
| THD at 1.62 and 1.98 V (own row) | at most -40 dB | -44.8, -46.4 | -40.45 (ff_hot, 1.62 V) | extracted LNA core and TGC |
| output offset at code 7, no trim, mean -/+ 3 sigma over 30 samples, tt (own row) | within +/-60 mV | -47.2 to +42.3 | | extracted LNA core and TGC |
| THD over 10 mismatch samples, tt (own row) | at most -40 dB | -46.8 to -45.5 | | extracted LNA core and TGC |
| gain at code 7 over 10 mismatch samples, tt | 38 to 42 dB | 40.11 to 40.18 | | extracted LNA core and TGC |
| smallest, largest step over 10 mismatch samples, tt | 1.6 to 2.4 dB | 1.94, 2.18 | | extracted LNA core and TGC |
| supply rejection at 7.58 MHz referred to the input, code 7 and code 0 (own rows) | at least 30 dB | 35.4, 33.5 | 34.7 (ff_hot), 32.5 (ss_hot) | extracted LNA core and TGC |
| model against transistors: gain difference at 7.58 MHz, code 7 | at most 0.5 dB | 0.084 | 0.099 (ss_cold) | model fitted at the corner, against the extracted LNA core and TGC |
| model: smallest, largest gain step (own rows) | 1.6 to 2.4 dB | 1.97, 2.16 | 1.95 (ff_hot), 2.20 (ss_hot) | model |
| model: gain range, code 7 over code 0 (own row) | at least 13.5 dB | 14.57 | 14.41 (ff_hot) | model |
| sequencer bench: failed checks, unknown outputs | 0, 0 | 0, 0 | | RTL in Icarus |
| sequencer: worst setup and hold slack, slow and fast corners, 5% derate, 40 MHz | at least 0 ns | 1.38, 0.113 | | routed sequencer, stock flow |
| sequencer: detailed-route violations | 0 | 0 | | routed sequencer, stock flow |

The LNA core (layout/lna_core.py, picture in doc/img/lna_core_layout.png) is 83.4 x 87.9 um
(7331 um2), redrawn for the stretch noise row with its pair and folding sources 1.3 and 1.25
times wider at the same gm/ID (doc/design-notes.md, LNA). `signoff run signoff/lna_core.toml`
ends SIGNOFF PASS: no DRC error in the KLayout deck or Magic's full rules, an LVS match, and the
LNA's own noise through C0 on the extracted core, 4.15 to 5.29 nV/rtHz over the corners
(benches/block/lna_alone.sp, at most 6.5). The extraction puts 29 fF of wiring on inn and 58 fF
on out.

The TGC (layout/tgc.py, picture in doc/img/tgc_layout.png) is 159.5 x 126.0 um (20096 um2): the
two NMOS rows (tail and sink interleaved, the input pair common centroid) and the PMOS rows (loads
interleaved, second stage, bias mirror) at the left; the 81 ladder units in 9 rows with a dummy at
each end, the tap switches in a column beside them; the Miller capacitors in one row above with
their switches over them and each unit's plate tie between the two; the decoder and the Miller
drivers in a row at the top. `signoff run signoff/tgc.toml` ends SIGNOFF PASS: DRC in both decks,
LVS, extraction, and the TGC's code-7 gain on benches/block/tgc.sp, 19.65 dB at worst (ss_cold)
against the architecture's 19.55 dB. The extraction puts 36.0 fF on inm, over its 30 fF budget
(signoff/pending).

The noise_shares bench splits the output noise power at 7.58 MHz, code 7, by group of devices,
found by their nets on the extracted core; its own row lna_noise_budget holds the LNA's part to
the architecture's 5.6 nV/rtHz. At ss_hot in the same run the input pair takes 62.9 %, the
folding sources 17.5 %, the tail with its bias 7.1 %, the NMOS mirror 5.2 % and the TGC 4.4 %
(doc/design-notes.md, Noise shares, has every group at the four corners).

The crossings of supply, temperature and passives are run outside CI (`make crossings`);
doc/crossings.md holds their tables and names its run. There every row of the specification
holds, the noise reads at most 5.52 nV/rtHz (ff, 85 C, passives high, 1.62 V) and the TGC loop's
margin at least 61.8 deg. Every bench fails when ngspice's operating point falls back to its
transient one, and no log of that run or of the sign-off holds one.

In the same `make signoff` run, `signoff run` ends SIGNOFF PASS on signoff/lna_core.toml,
signoff/rousonic.toml and signoff/tgc.toml. The five planted faults are caught by signoff's faults
check: fault_lna (the LNA's input reset switch on por instead of porb, caught by the gain row),
fault_tgc (the code-7 tap switch one ladder unit too high, in the TGC's schematic and layout
together, caught by the model's smallest step at 1.01 to 1.19 dB), fault_logic (the sequencer's
step counter compared one count late, caught by seq_tb), fault_layout (an LNA core finger's drain
on the wrong net, caught by LVS) and fault_tgc_layout (two ladder units' ends joined in
layout/tgc.py, caught by LVS).

The Verilog-A model (model/rx_channel.va, doc/model.md) takes its parameters at each corner from
the block benches in the `model` command bench, and agrees with the transistor channel within
0.069 to 0.099 dB at code 7. It is the channel's small-signal response, its input noise and its
clipping; it has no distortion below clipping, and its clipping is symmetric at the nearer end of
the output's range. `make records` runs the records too long for transistors through it (echoes
from 1 to 5 mm with the sequencer's schedule, a long spectrum at code 7), outside CI; doc/model.md
holds their results, run on the earlier design.

The datasheet, doc/datasheet.md with its curves in doc/img/, is generated by `make datasheet`
(doc/img/datasheet.py, beside the curves it draws) from the channel's run and the run of each drawn
block, and gives every row with its minimum, typical and maximum and what it was simulated on, and
each drawn block's size with its picture.

signoff/pending holds two items beyond the specification's rows, each with its three recorded
attempts in doc/design-notes.md (TGC): the TGC block's upper -3 dB point against the
architecture's 30 MHz budget, and the wiring on the TGC's inm against its 30 fF budget.

## Commands

The main job, an echo through the whole channel at the typical corner, printing its figures:

    make echo

The tests of the project's own measurement code:

    make test

CI (`.ci/run`) installs what it uses, builds the sequencer, the model and the drawn blocks' GDS,
runs `make test`, then `make signoff`, which runs `signoff run` on each configuration in `signoff/`
(the channel in rousonic.toml, the drawn LNA core in lna_core.toml and the drawn TGC in
tgc.toml), and prints
`signoff/pending`. One bench at one corner is `make sim-ac CORNER=ss_cold`; `make crossings`
runs the block and channel benches at the crossings and writes doc/crossings.md; `make sizing`
sweeps the gm/ID tables again. `make flow` runs the sequencer through the stock OpenROAD flow into
build/flow; `make records` runs the long records through the model; `make datasheet` writes
doc/datasheet.md and its curves from the last `make signoff`.

## Tools

ngspice 45 with XSPICE's `d_cosim` and Icarus Verilog 13 (`ivlng`), the SKY130 kit under
`$PDK_ROOT` (sky130A, `libs.tech/combined` models), Magic, Netgen and KLayout for the drawn blocks,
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
| layout/ | lna_core.py and tgc.py, the gdstk scripts that draw the LNA core and the TGC, and draw.py, their drawing primitives (layers, rules, MOS rows, taps, res_high_po units, MIM capacitors) |
| model/ | rx_channel.va, the channel's Verilog-A model, and fit.py, which fits it from block runs |
| flow/ | the sequencer's stock-flow configuration, constraints, run script and report reader |
| rtl/, tb/ | the sequencer and its self-checking bench |
| sizing/ | gm/ID tables swept from ngspice and the script that sweeps them |
| signoff/ | configurations of the channel and of the drawn LNA core and TGC, the locked limits and the pending list |
| tests/ | tests of the measurement code; cases/ their inputs; faults/ the planted faults' patches |
| doc/ | the datasheet (generated), the model, design notes, the crossings, the review table, the design review; img/ the datasheet's curves, the model's records, the layouts' pictures and layout.py, which draws them from the built GDS (`$PYTHON_EXE doc/img/layout.py`) |
