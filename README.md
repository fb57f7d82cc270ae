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

Every figure below comes from one run of `make signoff` (`signoff run signoff/rousonic.toml`) on
2026-12-21, on the schematic with estimated wire loads: the LNA core is not drawn yet, so no
figure is from an extracted layout. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C),
ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors at their high
corner with ss and their low corner with ff. Noise is a `.noise` result.

| figure | limit | tt | worst (corner) | source |
|---|---|---|---|---|
| input-referred noise at 7.58 MHz, code 7 | at most 10 nV/rtHz | 5.08 | 6.14 (ss_hot) | schematic |
| gain at 7.58 MHz, code 7 | 38 to 42 dB | 39.98 | 39.14 (ss_cold), 40.76 (ff_hot) | schematic |
| smallest, largest gain step | 1.6 to 2.4 dB | 1.94, 2.10 | 1.93 (ff_hot), 2.11 (ss_cold) | schematic |
| gain range, code 7 over code 0 | at least 13.5 dB | 14.24 | 14.20 (ff_hot) | schematic |
| lower, upper -3 dB point at code 7 | below 2 MHz, above 11 MHz | 0.23, 48.6 MHz | 0.34 (ff_hot), 36.1 MHz (ss_hot) | schematic |
| THD at 0.4 Vpp out, 7.58 MHz, code 7 | at most -40 dB | -48.2 | -45.6 (ss_hot) | schematic |
| idle supply current, from a transient | at most 2.5 mA at tt | 1.67 | | schematic |
| echo gain through the PMUT model, code 7 | 38 to 42 dB | 39.92 | 39.07 (ss_cold), 40.69 (ff_hot) | schematic |
| echo-to-echo steps (own row) | 1.6 to 2.4 dB | 1.94 to 2.10 | 1.93 (ff_hot), 2.11 (ss_cold) | schematic |
| recovery after a 10x overload echo (own row) | at most 3 us | 1.54 | 2.22 (ss_cold) | schematic |
| LNA loop phase margin | at least 60 deg | 65.9 | 64.7 (ss_cold) | schematic |
| TGC loop phase margin, worst code | at least 60 deg | 68.5 | 64.9 (ff_hot) | schematic |
| start-up after a 1 us supply ramp | at most 10 us | 1.49 | 1.76 (ss_cold) | schematic |
| least saturation margin, near echo at code 0 (own row) | at least 20 mV | 84.9 | 39.5 (ff_hot) | schematic |
| gain at code 7 over 10 mismatch samples, tt | 38 to 42 dB | 39.93 to 40.09 | | schematic |
| smallest, largest step over 10 mismatch samples, tt | 1.6 to 2.4 dB | 1.92, 2.11 | | schematic |
| sequencer bench: failed checks, unknown outputs | 0, 0 | 0, 0 | | RTL (Icarus) |
| noise, stretch goal | at most 6 nV/rtHz | 5.08 | 6.14 (ss_hot), missed | schematic |

The Verilog-A model, the sequencer's flow, the LNA core's layout and the planted faults are not
built yet; `signoff/pending` lists them, and the noise and passband rows, which the specification
binds on the extracted LNA core, stand on the schematic until the layout exists.

## Commands

The main job, an echo through the whole channel at the typical corner, printing its figures:

    make echo

The tests of the project's own measurement code:

    make test

CI (`.ci/run`) installs what it uses, builds the sequencer, runs `make test`, then
`make signoff`, which runs `signoff run` on each configuration in `signoff/` (the sequencer's
self-checking bench among its benches), and prints `signoff/pending`. One bench at one
corner is `make sim-ac CORNER=ss_cold`; `make sizing` sweeps the gm/ID tables again.

## Tools

ngspice 45 with XSPICE's `d_cosim` and Icarus Verilog 13 (`ivlng`), the SKY130 kit under
`$PDK_ROOT` (sky130A, `libs.tech/combined` models), Python 3 with numpy and pytest, GNU make, and
the sign-off command `signoff`. `signoff` is the project's sign-off: the last line of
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
when the sweep starts. Outputs are registered.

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
| benches/ | ngspice decks, one a figure group; lib/ holds the PMUT model and the bench supplies; post/ the measurement code |
| rtl/, tb/ | the sequencer and its self-checking bench |
| sizing/ | gm/ID tables swept from ngspice and the script that sweeps them |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | tests of the measurement code |
| doc/ | design notes, the review table and the design review |
