# Rousonic receive channel

Rousonic is a low-noise receive channel for a monolithic PMUT-on-CMOS ultrasound imager, designed
at transistor level on SKY130. One channel serves one column of a pulse-echo array imaging through
1 to 5 mm of liquid. It amplifies the PMUT's echo at 7.58 MHz with about 26 to 40 dB of gain, stepped in
2 dB steps by a sequencer while the echo comes back, and drives a 2 pF ADC input.

The column is shared with the system's 10 V pulser: a transmit/receive switch ahead of the LNA
isolates the channel while `tx` is high, shunts the transducer's ring to vss after the burst and
holds the LNA core in reset until the ring has decayed. The channel is then a capacitive-feedback
transimpedance LNA on a single-stage folded-cascode OTA, whose DC point is set by a long-channel
MOS feedback resistor, followed by a non-inverting TGC with a res_high_po ladder, an
nfet_01v8_lvt source follower and a beta-multiplier reference. The SystemVerilog sequencer
`tgc_seq` steps the gain code during an echo.

```
        PMUT (bench)         pulser (bench: 0/10 V, 3 cycles; 1 pF on the column while idle)
  Vs --C0--+----------------------+
  (Lm Cm Rm)                      |                rx_channel
                                  in (column)
                                  |
  tx --> [ tr_switch: Mtr nfet_g5v0d10v5 from in to in_lv, gate rx = not tx, rx's high level
           from a res_high_po + MIM reservoir; Msh nfet_01v8 from in_lv to vss, gate sh;
           sh = por or tx, falling t_ring after tx; hold = por or sh, falling t_gap after sh ]
                                  |
                                in_lv --+--||Cin--- inn -+-[ lna_core: folded-cascode OTA ]-- lna_out --+
                                        |                |   + input = vref                             |
                             Rin (nfets, gates from      +---- Cf ----+-- Rfb (long lvt PMOS) ----------+
                             a replica) to vss           +---- reset switch, closed while hold is high -+
                                                                                                        |
        lna_out --> [ tgc: two-stage Miller OTA, + input; - input from a ladder tap ] --> tgc_out
                    [ res_high_po ladder tgc_out..vref, 8 taps, 8 pfet_01v8_lvt switches ]
                    [ decoder from code[2:0]: selects the tap and the Miller capacitor ]
        tgc_out --> [ buf: nfet_01v8_lvt follower, body to source ] --> out --|| 2 pF (ADC)
        [ bias: beta multiplier + start-up ] --> ib_lna, ib_tgc, ib_buf, por
  clk, rst_n, fire, n_step[7:0] --> [ tgc_seq (SystemVerilog) ] --> code[2:0]
```

## Transmit and receive

The column pin `in` is shared with the system's pulser (0 to 10 V, unipolar). `tx` is the
pulser's enable, high from at least 20 ns before its first edge to at least 20 ns after its last.
tr_switch (cells/tr_switch.spice, layout/tr_switch.py) sits between `in` and the LNA's input
in_lv:

- tx rises: Mtr opens (its gate rx goes to vss), Msh closes (sh high) and holds in_lv at vss, and
  the LNA core is held in reset (hold high).
- tx falls: Mtr closes at once, so the transducer's ring flows through Mtr and Msh to vss; Msh
  stays closed for t_ring (the architecture's window, 0.25 to 0.35 us) and opens while the LNA is
  still held; hold falls t_gap (30 to 80 ns) after Msh opens and releases the LNA core.
- In receive, `in` and in_lv sit at vss through Mtr and Rin (10 to 50 MOhm, from in_lv to vss).
  rx's driver pulls up to a reservoir (res_high_po and a 3.2 pF MIM), so that supply ripple
  reaches Mtr's gate filtered; while hold is high a bypass refills the reservoir from vdd, so that
  its droop after rx rises is gone before the LNA is released.
- por holds sh and hold high at power-up, and holds the timers' ramp too, so that sh falls t_ring
  after por and hold t_gap after sh. The LNA core's reset switch, on hold, is in two fingers
  with a half-size dummy on inn, so that its release leaves no charge on Cf.

Both delays run from one RC. d is held at vss while tx or por is high and rises through Rd
(res_high_po) into Cd (pmos gate in accumulation) once they fall; one comparator drops sh when d
crosses vt, and a second drops hold when d crosses vt2, one resistor unit above vt. vt is a ratio
of vdd plus a share of a pnp's emitter voltage, and each comparator trips about 45 mV (ptat) below
its reference, so that over every corner and every crossing of supply, temperature and passives
t_ring spreads about as much as Rd's corners do (1.35 : 1, of the window's 1.40 : 1), and t_gap
is a fixed fraction of it. The timers draw 20 uA in receive (doc/design-notes.md, T/R switch).

## Results

Every figure in the table below comes from the CI run on a clean clone of this tree, 2026-12-23:
`signoff run` on signoff/rousonic.toml (the channel), on the six drawn blocks' configurations
(tr_switch, lna_in, lna_core, tgc, buf, bias) and on signoff/rx_channel.toml (the strip). Every
configuration ended SIGNOFF PASS except the channel's, which ends SIGNOFF OPEN with one row
unmet, tr_noise, listed in signoff/pending. Each channel bench simulates all six blocks extracted
from their layouts (capacitance only), which the source column calls "extracted leaves" and the
datasheet "extracted T/R switch, LNA input network, LNA core, TGC, buffer and bias"; the benches'
fixture adds the wires between the blocks as one capacitor a net, the strip's extraction less its
leaves' (benches/lib/wiring.spice), and holds tx low in every receive bench. The strip's rows are
simulated on the strip's own flat extraction instead, without those capacitors. The corners are
tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 85 C) and ff_hot (1.98 V, 85 C), with
resistors and capacitors at their high corner with ss and their low corner with ff. Noise is a
`.noise` result.

| figure | limit | tt | worst (corner) | source |
|---|---|---|---|---|
| input-referred noise at 7.58 MHz, code 7 | at most 10 nV/rtHz | 4.80 | 5.79 (ss_hot) | extracted leaves |
| noise, stretch goal | at most 6 nV/rtHz | 4.80 | 5.79 (ss_hot), met | extracted leaves |
| the LNA's own part of that noise (own row) | at most 5.6 nV/rtHz | 4.65 | 5.56 (ss_hot) | extracted leaves |
| gain at 7.58 MHz, code 7 | 38 to 42 dB | 39.82 | 38.85 (ss_cold), 40.60 (ff_hot) | extracted leaves |
| smallest, largest gain step | 1.6 to 2.4 dB | 1.97, 2.16 | 1.95 (ff_hot), 2.20 (ss_hot) | extracted leaves |
| gain range, code 7 over code 0 | at least 13.5 dB | 14.56 | 14.41 (ff_hot) | extracted leaves |
| lower, upper -3 dB point at code 7 | below 2 MHz, above 11 MHz | 0.23, 34.2 MHz | 0.34 (ff_hot), 24.6 MHz (ss_cold) | extracted leaves |
| THD at 0.4 Vpp out, 7.58 MHz, code 7 | at most -40 dB | -46.3 | -44.3 (ss_hot) | extracted leaves |
| idle supply current, from a transient | at most 2.5 mA at tt | 1.94 (3.49 mW) | | extracted leaves |
| echo gain through the PMUT model, code 7 | 38 to 42 dB | 39.91 | 38.93 (ss_hot), 40.69 (ff_hot) | extracted leaves |
| echo-to-echo steps (own rows) | 1.6 to 2.4 dB | 1.97 to 2.16 | 1.95 (ff_hot), 2.20 (ss_hot) | extracted leaves |
| recovery after a 10x overload echo (own row) | at most 3 us | 1.53 | 2.17 (ss_cold) | extracted leaves |
| largest output glitch at a code step (own row) | at most 10 mV | 4.13 | 5.68 (ff_hot) | extracted leaves |
| LNA loop phase margin | at least 60 deg | 72.3 | 69.8 (ss_cold) | extracted leaves |
| TGC loop phase margin, worst code | at least 60 deg | 66.5 | 61.8 (ff_hot) | extracted leaves |
| start-up after a 1 us supply ramp | at most 10 us | 1.65 | 2.06 (ss_cold) | extracted leaves |
| start-up after a 100 us supply ramp, from its end (own row) | at most 10 us | 0 | 0 | extracted leaves |
| least saturation margin, near echo at code 0, 1.62 and 1.98 V (own row) | at least 20 mV | 68.7, 99.3 | 33.0 (ff_hot, 1.62 V) | extracted leaves |
| THD at 1.62 and 1.98 V (own row) | at most -40 dB | -45.0, -46.6 | -40.41 (ff_hot, 1.62 V) | extracted leaves |
| output offset at code 7, no trim, mean -/+ 3 sigma over 30 samples, tt (own row) | within +/-60 mV | -31.3 to +29.0 | | extracted leaves |
| THD over 10 mismatch samples, tt (own row) | at most -40 dB | -47.1 to -46.1 | | extracted leaves |
| gain at code 7 over 10 mismatch samples, tt | 38 to 42 dB | 39.76 to 39.89 | | extracted leaves |
| smallest, largest step over 10 mismatch samples, tt | 1.6 to 2.4 dB | 1.94, 2.17 | | extracted leaves |
| supply rejection at 7.58 MHz referred to the input, code 7 and code 0 (own rows) | at least 30 dB | 34.7, 32.8 | 34.1 (ff_hot), 32.1 (ss_hot) | extracted leaves |
| model against transistors: gain difference at 7.58 MHz, code 7 | at most 0.5 dB | 0.230 | 0.243 (ss_hot) | model fitted at the corner, against the extracted leaves |
| model: smallest, largest gain step (own rows) | 1.6 to 2.4 dB | 1.97, 2.16 | 1.95 (ff_hot), 2.20 (ss_hot) | model |
| model: gain range, code 7 over code 0 (own row) | at least 13.5 dB | 14.57 | 14.41 (ff_hot) | model |
| sequencer bench: failed checks, unknown outputs | 0, 0 | 0, 0 | | RTL in Icarus |
| sequencer: worst setup and hold slack, slow and fast corners, 5% derate, 40 MHz | at least 0 ns | 1.38, 0.113 | | routed sequencer, stock flow |
| sequencer: detailed-route violations | 0 | 0 | | routed sequencer, stock flow |
| strip width, a column's pitch (own row) | at most 195 um | 191.28 | | layout (strip) |
| input-referred noise at 7.58 MHz, code 7, on the strip (own row) | at most 6 nV/rtHz | 4.81 | 5.80 (ss_hot) | the strip's flat extraction |
| gain at 7.58 MHz, code 7, on the strip (own row) | 38 to 42 dB | 39.81 | 38.84 (ss_cold), 40.59 (ff_hot) | the strip's flat extraction |
| T/R: largest \|in_lv\| from tx's rise to hold's fall, a 0/10 V burst through the whole PMUT model (own row tr_in_peak) | at most 0.2 V | 0.084 | 0.084 (tt) | extracted leaves |
| T/R: from tx's fall to out within 10 mV of idle, code 7 (own row tr_recovery) | at most 1 us | 0.46 | 0.56 (ff_hot) | extracted leaves |
| T/R: echo 2.70 us after the burst, against no transmit, code 0 (own row tr_echo_2mm) | within +/-0.5 dB | +0.02 | +0.03 (ss_hot) | extracted leaves |
| T/R: echo 1.35 us after the burst, against no transmit, code 0 (own row tr_echo_1mm) | within +/-1 dB | -0.30 | -0.49 (ss_cold) | extracted leaves |
| T/R: noise at 7.58 MHz, code 7, with the pulser's 1 pF on the column (own row tr_noise) | at most 6 nV/rtHz | 5.46 | 6.60 (ss_hot), missed; in signoff/pending | extracted leaves |
| T/R: gain at 7.58 MHz, code 7, with the pulser's 1 pF on the column (own row tr_gain) | 38 to 42 dB | 39.22 | 38.28 (ss_cold), 39.96 (ff_hot) | extracted leaves |
| T/R: in_lv's DC level in receive (own row in_lv_dc) | at most 20 mV | 0.0 | 0.0 | extracted leaves |
| T/R switch: Mtr's on-resistance in receive (own row tr_ron) | at most 100 Ohm | 47.5 | 72.4 (ss_hot) | extracted T/R switch |
| T/R switch: ring time, tx's fall to the shunt's gate at vdd / 2 (own row tr_t_ring) | 250 to 350 ns | 300.7 | 254.6 (ff_hot), 347.1 (ss_cold) | extracted T/R switch |
| T/R switch: gap, the shunt's gate to hold at vdd / 2 (own row tr_t_gap) | 30 to 80 ns | 55.4 | 49.1 (ff_hot), 63.3 (ss_hot) | extracted T/R switch |

The datasheet (doc/datasheet.md, section Transmit and receive) tabulates each T/R row at every
corner and draws tx, hold, the column, in_lv and out of the tt transmit (doc/img/tr_sequence.png).
tr_noise is not met: with the idle pulser's 1 pF on the column it reads 6.60 nV/rtHz at ss_hot
against 6 (5.46 to 5.69 at the other corners) and stays in signoff/pending after three recorded
attempts (doc/design-notes.md, T/R switch). The specification's own noise rows, judged as it
defines them without the pulser, hold with Mtr in the path (5.79 nV/rtHz at ss_hot). The T/R
switch's rows come from its block bench (benches/block/tr_switch.sp) on the extracted switch; the
ring time keeps 2.9 ns (0.8 %) inside its window at ss_cold in the CI run above and about 2 ns at
the closest crossing (ff, 0 C, passives high, 1.62 V; doc/crossings.md), and no mismatch was
simulated on it.

The echo rows use three-cycle echoes at 7.58 MHz of 15 mV on the PMUT's motional branch, and the
overload echo is 10 times that. tr_echo takes each echo after a transmit as the 7.58 MHz component
of out over five cycles from the echo's start, after a straight line is removed, against the same
echo with the pulser idle. tr_recovery and start-up are measured with every block extracted
alone. On the strip's flat extraction the hold line couples onto the LNA input, so the output
steps when hold falls: tr_recovery fails its 1 us row at every corner there, and start-up there
takes about a microsecond longer, within its row. vref must be settled before vdd rises; the
start-up figures assume it.

Each block is drawn by its own gdstk script in layout/ and signed off alone (signoff/<block>.toml,
each with a picture in doc/img/<block>_layout.png). In the CI run above each ends SIGNOFF PASS
with no DRC error in the KLayout deck or Magic's full rules, an LVS match, a capacitance extraction
and its rows simulated on its extraction at the four corners; no mismatch was simulated on any of
them. A block's size is its drawn outline, its area as sign-off measures it, and its wiring the
extraction's total capacitance of wiring:

- The T/R switch (layout/tr_switch.py) is 169.1 x 74.5 um (12591 um2): Mtr, an nfet_g5v0d10v5 of
  80/0.5 um in 8 fingers, under hvi in a p+ guard ring at the bottom left; the logic and the two
  comparators in a pmos row and an nmos row about a channel of met3 tracks beside it, and the short
  reference string (11 units of 15 um) and the pnp to their right; above them the timers'
  capacitor Cd (four pmos gates of 20/20 um), the reservoir's MIM over Rd and Rr, and the 41 long
  units of the reference and bias strings. 115 devices and 7 ports match, with 726 fF of wiring.
  Its block bench (benches/block/tr_switch.sp) on the extracted switch reads tr_ron 47.0 (ff_hot)
  to 72.4 Ohm (ss_hot) against 100, tr_t_ring 254.6 (ff_hot) to 347.1 ns (ss_cold) in its 250 to
  350 ns window and tr_t_gap 49.1 (ff_hot) to 63.3 ns (ss_hot) in its 30 to 80 ns window.
- The LNA's input network (layout/lna_in.py) is 135.5 x 37.6 um (5089 um2): the input capacitor
  Cin as four MIM units of 2.0 pF on one met3 sheet (in_lv), and Rin from in_lv to vss as six
  nfet_01v8 of 0.5/20 um in series in a band along the bottom edge, their gates on a line from a
  diode replica (21/4 um) fed from vdd through 13 legs of res_high_po drawn under Cin
  (doc/design-notes.md, Input network at vss). The input sits at vss and the cell has no input
  reset switch: while the column transmits, the T/R switch's shunt holds in_lv at vss. 25 devices
  and 4 ports match, with 218 fF of wiring. Row lna_in_rin (benches/block/lna_in_rin.sp, Rin from
  a 1 mV DC step with inn held) reads 20.4 MOhm at tt and 18.1 (ff_hot) to 33.4 MOhm (ss_hot)
  against the architecture's 10 to 50; row lna_in_noise, the LNA alone through C0 on the extracted
  network with the core's schematic (benches/block/lna_alone.sp), reads 4.49 nV/rtHz at tt and
  4.15 (ss_cold) to 5.29 nV/rtHz (ss_hot) against the architecture's 6.5.
- The LNA core (layout/lna_core.py) is 83.4 x 87.9 um (7331 um2), redrawn for the stretch noise
  row with its pair and folding sources 1.3 and 1.25 times wider at the same gm/ID
  (doc/design-notes.md, LNA). Its reset switch, on hold, is two fingers of 0.42/0.5 um with a
  half-size dummy on inn driven the other way, in one diffusion, so that its release leaves no
  charge on Cf (doc/design-notes.md, LNA core reset after a transmit). 24 devices and 7 ports
  match, with 1045 fF of wiring, 29 fF of it on inn and 59 fF on out (summed from the run's
  extracted netlist). Row lna_noise, the LNA alone on the extracted core with lna_in's schematic,
  reads 4.50 nV/rtHz at tt and 4.16 (ss_cold) to 5.30 nV/rtHz (ss_hot) against 6.5.
- The TGC (layout/tgc.py) is 159.5 x 126.0 um (20096 um2): the two NMOS rows (tail and sink
  interleaved, the input pair common centroid) and the PMOS rows (loads interleaved, second stage,
  bias mirror) at the left; the 81 ladder units in 9 rows with a dummy at each end, the tap
  switches in a column beside them; the Miller capacitors in one row above with their switches
  over them and each unit's plate tie between the two; the decoder and the Miller drivers in a
  row at the top. 257 devices and 9 ports match, with 1570 fF of wiring, 36.0 fF of it on inm,
  over its 30 fF budget (signoff/pending). Its code-7 gain on benches/block/tgc.sp reads 19.88 dB
  at tt and 19.65 (ss_cold) to 19.98 dB (ff_hot) against the architecture's 19.55 dB.
- The buffer (layout/buf.py) is 36.5 x 24.3 um (888 um2), its follower in a deep n-well tub with
  the body tied to out; 5 devices and 5 ports match, with 168 fF of wiring. Its gain into the 2 pF
  ADC load reads -0.19 dB at tt and -0.20 dB at worst (ss_hot) against the architecture's -0.5 dB.
- The bias block (layout/bias.py) is 98.1 x 48.8 um (4784 um2); 48 devices and 6 ports match,
  with 580 fF of wiring. Its reference current settles within 5 % in 1.155 us at tt and 0.91
  (ff_hot) to 1.33 us (ss_cold) after a 1 us supply ramp, against the architecture's 2 us.

The whole channel is drawn as one strip (layout/rx_channel.py): the six blocks placed as subcells
from the PMUT's end at the bottom to the ADC's end at the top (the T/R switch and lna_in turned
over at the in end, the LNA core with the bias block beside it, the TGC, the buffer), and the
wires between them placed by hand on met3 to met5. `in` on met3 and `vref` on met5 leave at the
bottom edge, `tx` on met3 at the left edge above the T/R switch, `out` on met3 at the top edge
and the code pins on met3 at the left edge beside the TGC; vdd (met4) and vss (met5) are rails
along the left edge. In the CI run above (signoff/rx_channel.toml, SIGNOFF PASS) the strip is
191.28 x 365.535 um (69920 um2), 3.72 um inside the 195 um pitch of a column (one wavelength at
7.58 MHz in water). DRC in both decks on the strip is clean; LVS of the flattened strip against
cells/rx_channel.spice with its parents and leaves matches 474 devices and 9 ports, in the
configuration's port order; the extraction has 4518 fF of wiring; and the LEF check passes (size
191.28 by 365.535 um, 9 pins, all metal under a pin or an obstruction). On the strip's own flat
extraction (benches/strip.sp) strip_width reads 191.28 um against 195, strip_gain 39.81 dB at tt
and 38.84 (ss_cold) to 40.59 dB (ff_hot) against 38 to 42, and strip_noise 4.81 nV/rtHz at tt and
5.80 nV/rtHz at worst (ss_hot) against the stretch limit of 6: at each corner 0.009 to 0.012 dB
less gain and 0.004 to 0.008 nV/rtHz more noise than the channel on the extracted leaves with the
fixture's wiring. The strip's picture is doc/img/rx_channel_layout.png.

The LEF is a view the IP ships: the IP is the GDS (build/gds/rx_channel.gds), the LEF abstract
(build/lef/rx_channel.lef, written by Magic from that GDS through layout/lef.tcl), the extracted
netlist (`signoff extract signoff/rx_channel.toml rx_channel`), the schematic
(cells/rx_channel.spice), the Verilog-A model (model/rx_channel.va) and the datasheet. GDS, LEF and
extraction are built by `make build` and `make test`, not committed. The pins' layers and edges
are in the ports table below, and their places on the strip, from the LEF, in the datasheet.

The noise_shares bench splits the output noise power at 7.58 MHz, code 7, by group of devices,
found by their nets on the extracted core and by their instance in the other blocks; its own row
lna_noise_budget holds the LNA's part to the architecture's 5.6 nV/rtHz. At ss_hot in the CI run
above, with all six blocks extracted, the input pair takes 61.5 %, the folding sources 17.1 %, the
tail with its bias 6.5 %, the NMOS mirror 5.1 %, the TGC 4.2 % and the T/R switch 3.1 % (the
script's group "other", which in this run holds the switch's devices alone); the cascode biases
and the feedback resistor with the reset switch take 0.7 % each, the bias block 0.5 %, the input
network with the reset switch's driver 0.3 % and each other group less than 0.2 %. The
input-referred noise there is 5.79 nV/rtHz and the LNA's own part 5.56. The table of every group
at the four corners in doc/design-notes.md (Noise shares) is from an earlier run with only the LNA
core and the TGC extracted.

The crossings of supply, temperature and passives are run outside CI (`make crossings`);
doc/crossings.md holds their tables and names its run.
In its run of 2026-12-23 (on this tree's T/R switch, every block extracted, the fixture's wiring
between them) every row of the specification that was run holds at every crossing: the noise reads
at most 5.80 nV/rtHz (ff, 85 C, passives high, 1.62 V) with Mtr in the path, the TGC loop's margin
at least 61.8 deg, the headroom at least 33.0 mV and the start-up at most 5.49 us (ss, 0 C,
passives low, 1.98 V, against 10 us; design notes, T/R switch). The switch's ring time reads 253
to 348 ns in its 250 to 350 ns window and its gap 46.8 to 65.5 ns at tt and the 20 crossings of
the T/R benches (1.62 and 1.98 V, 0 and 85 C, each process with its own passives and with the
passives against it), and the echoes after a transmit stay within 0.59 dB (1 mm) and 0.12 dB
(2 mm) of the same echo with the pulser idle. tr_in_peak, tr_recovery, tr_noise, tr_gain and
in_lv_dc are not run at the crossings. The TGC block's upper -3 dB point misses its 30 MHz budget
at the slow and RC-high crossings (21.4 MHz at ss_cold), as signoff/pending says.
Every bench fails when ngspice's operating point falls back to its transient one, and no log of
that run or of the sign-off holds one.

In the CI run above each of the eight planted faults (tests/faults/) is caught by signoff's faults
check in the configuration that lists it:

- fault_lna (signoff/lna_in.toml): Rin's gates on vdd instead of the replica's line, in lna_in's
  schematic and layout alike, so that LVS still matches; caught by lna_in_rin at 0.97 to
  1.55 MOhm over the four corners, against 10 to 50.
- fault_layout (signoff/lna_core.toml): an input-pair finger's drain on fb instead of fa in
  layout/lna_core.py; caught by LVS (11 nfet_01v8_lvt in the layout against 10 in the schematic,
  parallel ones counted as one, and tail, fa and fb unmatched).
- fault_tgc_layout (signoff/tgc.toml): a met1 bridge in layout/tgc.py joining the ends of two
  neighbouring ladder units that belong to different nodes; caught by LVS (the ladder resistor
  XRl36 is 8.1 um long in the layout against 10.8 um in the schematic).
- fault_buf (signoff/buf.toml): the follower's body on vss instead of out, in schematic and layout
  alike; caught by buf_gain at -1.35 to -1.39 dB (ss_hot) against -0.5 dB.
- fault_strip (signoff/rx_channel.toml): the bias block's ib_tgc and ib_buf lines crossed in the
  strip's script; caught by LVS (ib_tgc and ib_buf one net in the layout, 177 nets against 178 in
  the schematic).
- fault_tgc (signoff/rousonic.toml): the code-7 tap switch one ladder unit too high, in the TGC's
  schematic and layout together; caught by the model's smallest step, model_step_min, at 1.01
  (ff_hot) to 1.19 dB against 1.6 dB.
- fault_logic (signoff/rousonic.toml): the sequencer's step counter compared one count late;
  caught by seq_bench with 6594 failed checks.
- fault_tr (signoff/rousonic.toml): rx's driver on por instead of tx, in the switch's schematic
  and layout alike, so that Mtr stays on through the transmit; caught by tr_in_peak at 0.54 to
  0.88 V (ff_hot) against 0.2 V.

The Verilog-A model (model/rx_channel.va, doc/model.md) takes its parameters at each corner from
the block benches in the `model` command bench; in the CI run above its code-7 gain differs from
the transistor channel's by 0.221 to 0.243 dB (ss_hot), against the row model_gain's 0.5 dB. It is the channel's small-signal response, its input noise and its
clipping; it has no distortion below clipping, and its clipping is symmetric at the nearer end of
the output's range. `make records` runs the records too long for transistors through it (echoes
from 1 to 5 mm with the sequencer's schedule, a long spectrum at code 7), outside CI; doc/model.md
holds their results, run on the earlier design.

The datasheet, doc/datasheet.md with its curves in doc/img/, is generated by `make datasheet`
(doc/img/datasheet.py, beside the curves it draws) from the runs of signoff/rousonic.toml and of
each drawn block's and the strip's configuration (eight runs, with tr_switch), and gives every row
with its minimum, typical and maximum and what it was simulated on, each drawn block's size with
its picture, and the strip's size against the pitch, its views and its pins' places from its LEF.

signoff/pending holds two items beyond the specification's rows, each with its three recorded
attempts in doc/design-notes.md (TGC): the TGC block's upper -3 dB point against the
architecture's 30 MHz budget, and the wiring on the TGC's inm against its 30 fF budget. The T/R
work's own row tr_noise is not met: it misses at ss_hot and stays in signoff/pending beside them.

## Commands

The main job, an echo through the whole channel at the typical corner, printing its figures:

    make echo

The tests of the project's own measurement code:

    make test

CI (`.ci/run`) installs what it uses, builds the sequencer, the model, the drawn blocks' and the
strip's GDS and the strip's LEF, runs `make test`, then `make signoff`, which runs `signoff run` on
each configuration in `signoff/` (the channel in rousonic.toml; the drawn blocks in lna_in.toml,
lna_core.toml, tgc.toml, buf.toml, bias.toml and tr_switch.toml; the strip in rx_channel.toml), and prints
`signoff/pending`. One bench at one corner is `make sim-ac CORNER=ss_cold`; `make crossings`
runs the block, channel and T/R benches at the crossings and writes doc/crossings.md; `make sizing`
sweeps the gm/ID tables again. `make flow` runs the sequencer through the stock OpenROAD flow into
build/flow; `make records` runs the long records through the model; `make datasheet` writes
doc/datasheet.md and its curves from the eight runs of the last `make signoff`.

## Tools

ngspice 45 with XSPICE's `d_cosim` and Icarus Verilog 13 (`ivlng`), the SKY130 kit under
`$PDK_ROOT` (sky130A, `libs.tech/combined` models), Magic, Netgen and KLayout for the drawn blocks,
OpenVAF for the model, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys for the
sequencer, Python 3 with numpy, pytest, gdstk and matplotlib, GNU make, and the sign-off command
`signoff`. `signoff` is the project's sign-off: the last line of
`signoff run` is its verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that fails is on the pending list.

## Ports of rx_channel

In the order of cells/rx_channel.spice. The layer and edge of each pin are those of
layout/rx_channel.py on this tree (a strip of 191.28 x 365.535 um in the CI run above); each pin's position, measured
from the strip's lower-left corner in the LEF (build/lef/rx_channel.lef), is in the datasheet
(Layout, The whole channel as one strip), written by `make datasheet` from the strip's run.

| port | direction | level | function | on the strip |
|---|---|---|---|---|
| in | analog in | 0 V DC in receive, 0 to 10 V in transmit | PMUT column, shared with the pulser; at vss in receive through Mtr and Rin, isolated from the LNA while tx is high | met3, bottom edge |
| out | analog out | 0.45 V DC at tt | to the ADC input (2 pF) | met3, top edge |
| vref | supply | 1.0 V | reference from the board, 100 nF to ground at the pin; settled before vdd rises, which the start-up figures assume | met5, bottom edge |
| code0, code1, code2 | digital in | 0 / vdd | TGC code, code 0 = 6 dB, code 7 = 20 dB | met3, left edge beside the TGC |
| tx | digital in | 0 / vdd | high while the pulser drives the column | met3, left edge above the T/R switch |
| vdd | supply | 1.62 to 1.98 V | | met4 rail along the left edge |
| vss | supply | 0 V | | met5 rail along the left edge |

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
| cells/ | one block a file: tr_switch, lna_in, lna_core, lna, tgc, buf, bias, rx_channel |
| benches/ | ngspice decks, one a figure group (tr_echo.sp, tr_recovery.sp and tr_rx.sp for transmit and receive), and strip.sp, the strip's gain and noise on its own flat extraction; lib/ holds the PMUT model, the pulser (pulser.spice), the bench supplies, fixture.spice (the channel's bench), channel.spice (the channel on it with the wiring between blocks), channel_metered.spice (the same with the bias block's three currents metered through 0 V sources) and wiring.spice, that wiring, written by wiring.py from the strip's and the leaves' extractions; post/ the measurement code; block/ the block benches and the crossings configuration; model/ the model bench and the long records |
| layout/ | the gdstk scripts that draw each block (tr_switch.py, lna_in.py, lna_core.py, tgc.py, buf.py, bias.py) and the strip (rx_channel.py, the six blocks as subcells joined by hand), draw.py, their drawing primitives (layers, rules, MOS rows, taps, res_high_po units, MIM capacitors), and lef.tcl, which has Magic write the strip's LEF |
| model/ | rx_channel.va, the channel's Verilog-A model, and fit.py, which fits it from block runs |
| flow/ | the sequencer's stock-flow configuration, constraints, run script and report reader |
| rtl/, tb/ | the sequencer and its self-checking bench |
| sizing/ | gm/ID tables swept from ngspice and the script that sweeps them |
| signoff/ | configurations of the channel, of each drawn block (tr_switch, lna_in, lna_core, tgc, buf, bias) and of the strip (rx_channel), the locked limits and the pending list |
| tests/ | tests of the measurement code; cases/ their inputs; faults/ the planted faults' patches |
| doc/ | the datasheet (generated), the model, design notes, the crossings, the review table, the design review; img/ the datasheet's curves, the model's records, the layouts' pictures and layout.py, which draws them from the built GDS (`$PYTHON_EXE doc/img/layout.py`) |
