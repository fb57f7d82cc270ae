# Design notes

Each entry is a design failure met while the channel was built, with its cause and its fix.
Block figures come from the decks in benches/block/ at the corner named; channel figures come from
`make signoff` of 2026-12-21 (the extracted LNA core, the other blocks on their schematics) unless
another run is named. Figures of an earlier state of the design say so and name the command that
gave them; its runs are not kept.

## Headroom with the near echo at code 0

The headroom bench (`make sim-headroom CORNER=ss_cold`) drives the channel at code 0 with the near
echo, 0.22 Vpp at the LNA output, and records |VDS| - |VDSAT| of every stacked device over the last
cycles. It finds each device by the nets on its drain, gate and source, so it reads the extracted
LNA core as well as a schematic. Its least figure is an own row (at least 20 mV at both supplies of
every corner). Least margins at ss_cold, 1.62 V:

| block | device | role | margin (mV) |
|---|---|---|---|
| lna_core | XM1, XM2 | input pair, nfet_01v8_lvt | 943, 931 |
| lna_core | XM3 | tail | 226 |
| lna_core | XM4, XM5 | folding sources, pfet_01v8 | 49, 71 |
| lna_core | XM6, XM7 | PMOS cascodes, pfet_01v8_lvt | 218, 563 |
| lna_core | XM8, XM9 | NMOS cascodes | 478, 326 |
| lna_core | XM10, XM11 | mirror | 110, 108 |
| tgc | XMt | tail | 141 |
| tgc | XM1, XM2 | input pair, nfet_01v8_lvt | 285, 270 |
| tgc | XM4 | load, pfet_01v8_lvt | 558 |
| tgc | XM5, XM6 | second stage, source and sink | 255, 652 |
| buf | XMF, XMS | follower and sink | 970, 121 |
| bias | XMO1 | ib_lna sink | 206 |
| bias | XMO2, XMO3 | ib_tgc, ib_buf sinks | 132, 132 |
| bias | XMOC2, XMOC3 | ib_tgc, ib_buf sink cascodes | 607, 587 |

The least margin over the four corners at both supplies is 37.2 mV, at ff_hot and 1.62 V (LNA
PMOS cascode XM6).

## TGC tap switches

The tap switches are pfet_01v8_lvt, W/L 16/0.35 in four fingers, because a standard nfet with its
source at 1.0 V is nearly off at ss_cold. On-resistance of the selected switch at the operating
point (headroom bench, `ron_tap_ohm`, at 1.62 V; the code-0 switch is found by its nets, t0 to inm
with its gate on swb0, and its conductance is summed over its fingers): 656 Ohm at tt, 848 Ohm at ss_cold, 811 Ohm at
ss_hot and 574 Ohm at ff_hot; at 1.98 V the switch's n-well sits higher and Ron is 5 to 13 % more
(961 Ohm at ss_cold). With the 0.39 pF of the input pair's gate it puts a pole near 600 MHz at tt. Its thermal
noise, sqrt(4kTR) at 679 Ohm, is 3.3 nV/rtHz at the TGC input at tt, about 0.3 nV/rtHz referred
to the channel input.

## Noise shares

The noise_shares bench (`make sim-noise_shares CORNER=ss_hot`) runs `.noise` at 7.58 MHz, code 7,
from the source in series with C0, as the noise bench does, keeps every device's contribution to
the output noise, and adds up the output noise power by group. The LNA core's devices are grouped
by the nets on their drain, gate and source, so the groups hold on the extracted core, where
devices are renumbered and fingers split. The TGC, the buffer and the bias block are grouped by
the instance they sit in, and the bench's source, supply, reference and code-pin resistors with
the PMUT's motional branch make the group "bench". The run fails when a group or one of the core's
net patterns matches no device, when a core device of a group has no contribution, and when the
groups miss the output noise power by more than 0.1 %. It also prints the LNA's own part of the
input-referred noise, the total scaled by the square root of the LNA groups' share, which the own
row lna_noise_budget holds to the architecture's 5.6 nV/rtHz; signoff's spec check runs only the
benches that a row uses, so that row is what brings the bench into `signoff run`.

Shares of the output noise power in percent, from the noise_shares bench in `make signoff` of
2026-12-22 (extracted LNA core and TGC, the buffer and bias block on their schematics), on the
resized LNA core:

| group | devices | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|---|
| input pair | XM1, XM2 | 60.21 | 58.91 | 62.85 | 61.88 |
| folding sources | XM4, XM5 | 17.59 | 18.65 | 17.55 | 16.21 |
| tail and its bias | XM3, the nb diode XM14, the ib mirror XM13 | 9.80 | 9.83 | 7.09 | 9.09 |
| NMOS mirror | XM10, XM11 | 4.86 | 5.22 | 5.18 | 4.61 |
| TGC | every device | 3.65 | 4.46 | 4.43 | 3.02 |
| feedback resistor and reset switch | XM19, XM22 | 1.29 | 0.71 | 0.78 | 2.04 |
| bias block | every device | 0.75 | 0.72 | 0.56 | 0.80 |
| cascode biases | XM15 to XM18 | 0.91 | 0.73 | 0.78 | 1.19 |
| rest of the LNA | Rin, the input reset switch, both reset drivers | 0.66 | 0.43 | 0.46 | 0.89 |
| PMOS cascodes | XM6, XM7 | 0.12 | 0.15 | 0.17 | 0.11 |
| buffer | every device | 0.09 | 0.12 | 0.11 | 0.07 |
| ib diode | XM12 | 0.06 | 0.06 | 0.04 | 0.07 |
| NMOS cascodes | XM8, XM9 | 0.002 | 0.001 | 0.001 | 0.002 |
| bench |  | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| other | the core layout's dummies | < 0.001 | < 0.001 | < 0.001 | < 0.001 |
| input-referred noise (nV/rtHz) | | 4.56 | 4.59 | 5.47 | 4.75 |
| the LNA's own part (nV/rtHz), row lna_noise_budget | | 4.45 | 4.46 | 5.33 | 4.66 |

## LNA

- **Loop loss.** The folding sources at 0.28 V of VSD had a gm/gds of 30, so the OTA's DC gain and
  the closed-loop gain at 7.58 MHz fell short. The vcp diode was resized to hold them at 0.36 V,
  which raised the OTA's DC gain. The LNA block bench reads 20.53 dB at 7.58 MHz through C0 at tt
  (Cf 0.317 pF; crossings run, run.log of the lna bench).
- **Phase margin.** An L = 2 um mirror put a pole-zero doublet near 150 MHz. The mirror went to
  L = 1 um, W = 5 um. The LNA block bench, loaded by the TGC, reads 74.0 deg at tt (crossings run).
- **Noise.** The first sizing gave 5.6 nV/rtHz: the pair current was low, and the tail mirror's
  noise reached the output through the tail and the cascode gates. The pair went to 0.27 mA a
  side, the cascode branches from 66 to 44 uA, the tail mirror's diode to 20 uA, and the vcp sink
  now copies the vcn diode. The LNA block bench reads 4.97 nV/rtHz at tt (crossings run).
- **Tail filter.** A MOS-resistor RC on the tail gate added 2.75 nV/rtHz at 1 MHz from its own
  thermal noise above its corner frequency. It was removed.
- **Reset at ss_cold.** A 1/0.35 input reset switch let `in` settle slowly, and the current
  through Cin moved the output by 65 mV after por fell. The input switch is now 4/0.35 (2.4 kOhm)
  and the core's reset switch 0.42/0.5 (44 kOhm, which keeps the loop near 70 deg in reset).
- **vref dragged at power-up.** With vdd still at 0 V, vref forward-biased the input switch's
  n-well into vdd and sagged 24 mV at ff_hot for about 5 us. That switch's n-well is tied to vref.
- **Cascode out of saturation at ss_hot.** The headroom bench showed the output PMOS cascode XM6
  8.7 mV into triode at the top of the near echo at ss_hot. The vcp diode went from W = 0.55 to
  0.75 um, which lifts vcp by about 60 mV.
- **Cascode out of saturation at ff, 85 C, 1.62 V.** At that crossing the headroom bench read
  -40.9 mV (XM6 in triode at the near echo's top) and thd -41.4 dB. The bias current there is 1.8
  times that of ss_cold, so the folding sources' and cascodes' VDSAT add up to 0.43 V of the
  0.51 V left above the echo's top, and the vcp diode, a small device at high overdrive, did not
  share it. A shorter cascode (W/L 90/0.35 for the gate area of 60/0.5) brings its VDSAT near its
  floor, and a 1.8 um vcp diode moves 120 mV from the folding sources to the cascodes. A sweep of
  the diode's width (0.75 to 3 um, headroom bench at ss_cold, ss_hot, tt and ff_hot at 1.62 V)
  chose 1.8 um: XM4 keeps 49 mV at ss_cold and XM6 37 mV at ff_hot and 1.62 V. The headroom and
  THD figures are now own rows at 1.62 and 1.98 V at every corner.
- **NMOS cascode out of saturation with low-corner resistors.** At ss, 85 C with resistors and
  capacitors at their low corner (crossings run) the bias current is 15.3 uA and XM9 was 66.6 mV
  into triode at 1.98 V. The 0.42/2 vcn diode runs at high overdrive, so vcn outgrew the mirror's
  gate voltage xb. The diode and the vcp sink that copies it (XM18, XM15) are now 0.6/2, which
  lowers vcn to 1.01 V at tt; the mirror keeps 108 mV at ss_cold.
- **Gain off centre.** With Cf = 0.30 pF the channel read 40.85 dB at tt and 41.63 dB at ff_hot,
  0.37 dB from the limit. The MOS feedback resistor's channel capacitance adds about 0.2 dB over
  Cs/Cf, and the MIM low corner adds 0.69 dB while C0 stays fixed. Cf went to 0.33 pF. After the
  TGC's loop bandwidth was lowered (TGC section) code 7 read 38.73 to 40.53 dB over the corners
  (`signoff sim signoff/rousonic.toml ac`, with Cf at 0.33 pF), and Cf is now 0.317 pF: 39.18 to
  40.95 dB.
- **Feedback capacitor's top plate in the layout.** A whole met4 sheet over the MIM made Magic
  extract 14.4 fF from inn to out, 4 % of Cf, through the capm plate's shield. The top plate is
  reached by two met4 stripes instead.
- **Stretch noise missed.** The extracted core gave 6.15 nV/rtHz at ss_hot and 6.17 at ff, 85 C,
  passives high, 1.62 V (crossings run), against the stretch row's 6. Shares of the output noise
  power at ss_hot, from the `.noise` contributions of the extracted core grouped by each device's
  nets: input pair 63%, folding sources 19%, NMOS mirror 7%, tail bias 6%, TGC 3%. The pair and
  the folding sources were scaled in width and current at constant gm/ID, so that no saturation
  voltage moved: pair 120 to 156 um (0.28 to 0.36 mA a side at tt), folding sources 320 to 400 um
  (0.32 to 0.40 mA), tail 0.55 to 0.71 mA, leaving the cascode branches near 40 uA at tt. On the
  extracted core (`signoff sim signoff/rousonic.toml noise --corner tt,ss_cold,ss_hot,ff_hot`)
  the channel now reads 4.56, 4.59, 5.47 and 4.75 nV/rtHz, and 5.52 at ff, 85 C, passives high,
  1.62 V, the worst of the sixteen crossings (`signoff sim benches/block/crossings.toml noise`
  at every corner and crossing, both supplies). Shares at ss_hot are then pair 64%, folding
  sources 18%, tail bias 7%, mirror 5%.
- **Tail-bias noise grew with the pair.** With the pair and the tail scaled at L = 1 um the
  schematic read 5.67 nV/rtHz at ss_hot, and the tail bias's share grew from 5.4% to 11.3%, nearly
  twice its noise power. The tail current's noise moves the tail node, which reaches inn through
  the pair's gate capacitance while vref is held by its decoupling, so a wider pair couples more
  of it. The tail mirror went to L = 2 um, whose 4.5 pF of tail gate filters nb: 5.45 nV/rtHz
  and a 5.7% share with a 20 uA diode. A 40 uA diode left the share at 5.3%, because above the nb
  node's pole the diode's noise voltage grows with its gm, and a 10 uA diode gave 5.37 nV/rtHz.
  A trial 10 pF ideal capacitor on nb took the share to 0.4%, so the rest is filtering that only
  area would buy.
- **Cascode branches starved.** With the diode at 10 uA and the tail at ratio 70 (420 um) the
  tail took 0.69 mA at ss_hot and left the cascode branches 25 uA (schematic). Their current is
  the small difference between a folding source's and half the tail's, so it follows each ratio
  closely. The folding sources went to 400 um and the tail to 416 um (422 um with the 20 uA diode
  below): 42 uA at tt, 31 uA at ss_cold and 63 uA at ff_hot (schematic operating point).
- **Reset released with the output railed.** With the 10 uA tail diode, the start-up bench at
  ss with passives low (crossings configuration, extracted core) read 7.4 to 13.3 us, and at
  0 C, 1.98 V the output had not settled in its 15 us record. The folding sources' 9 pF of gate
  on ib comes down at the bias block's current, and the 10 uA diode then charged the tail's
  4.5 pF on nb about 0.4 us later, so the folding current drove out to the upper rail, the
  loop overshot to the lower one, and por fell there; the output then recovers through Rfb
  alone. The diode went back to 20 uA (ratio 35, tail 422 um): 1.7 to 2.4 us at those crossings
  on the extracted core, for 0.03 nV/rtHz more at ss_hot (schematic). The margin is small: at
  ss, 0 C, passives low, 1.62 V the output and inn are back from their excursion about 0.15 us
  before por falls (that run's transient with ib, nb and por saved), so a later bias start or an
  earlier por release would fail there.
- **Other rows after the resize.** On the extracted core (`signoff sim signoff/rousonic.toml`
  at the four corners, headroom and THD at 1.62 and 1.98 V): gain 39.19 to 40.93 dB at code 7,
  so Cf stays at 0.317 pF; steps 1.94 to 2.17 dB; f_low at most 0.35 MHz, f_high at least
  26.1 MHz; headroom at least 35.2 mV (ff_hot, 1.62 V, cascode XM6; 37.2 before), 37.5 mV at
  the crossings (27.3 before); THD at most -40.97 dB (ff_hot, 1.62 V, as before) and -42.90 dB
  at the crossings (ff, 85 C, passives high, 1.62 V; -42.84 before); LNA phase
  margin at least 65.5 deg (ss_cold; 72.7 before) and 64.6 deg over the crossings (LNA block
  bench, ss, 0 C, 1.98 V; 72.2 before), since the wider folding sources and pair load fa and fb
  at the same cascode current; PSRR at least 34.8 dB at code 7 and 32.1 dB at code 0
  (36.8 and 32.7 before); start-up at most 2.0 us at the corners; output offset 3 sigma 36 mV
  (30 samples, tt); echo gain 39.13 to 40.85 dB, recovery at most 2.21 us and glitch at most
  7.5 mV; the model within 0.090 dB of the transistors; idd 1.91 mA at tt, of which the LNA takes
  about 0.85 mA.
- **Layout redrawn.** The folding sources are two rows of 32 fingers across the whole width, the
  tail one row of 32 fingers under the pair, and Rfb and the reset switch lie in one horizontal
  diffusion in the band of the PMOS cascodes, which closes the empty upper left of the first
  drawing. `signoff run signoff/lna_core.toml` ends SIGNOFF PASS: 83.4 x 87.9 um (7331 um2,
  against 6484), 28.6 fF of wiring on inn (25.9 before) and 58.2 fF on out (59.1), and the LNA
  alone reads 4.15 to 5.29 nV/rtHz over the corners (5.98 at worst before).
- **Latch-up spacing in the redraw.** Magic's LU.2 rule (n-diffusion within 15 um of a p-tap)
  failed at the pair's lower fingers, which the taller tail had moved 17 um from the tap under it.
  A second p-tap strip runs between the tail and the pair.
- **MIM spacing in the redraw.** The por via stack of the reset inverter stood 0.5 um from Cf's
  bottom plate, against 1.2 um in KLayout's capm.2b_a and 1.34 um in Magic's capm.11. The
  inverter moved 1 um to the right.
- **Open: the MOS feedback resistor's distortion.** At ff, 85 C, 1.62 V the channel's THD at
  0.4 Vpp was -40.97 dB, 1 dB inside the limit, with the TGC on its schematic; with the TGC
  extracted it reads -40.45 dB (`make signoff` of 2026-12-22, row thd_supply), 0.45 dB inside. Harmonics taken at each node of that thd run (ten
  cycles at the end of the record) give -45.5 dB at the LNA output, which carries only 40 mVpp,
  and -40.8 dB at the TGC output. With XM19 replaced by an ideal 1.6 MOhm resistor in the same
  deck the LNA output reads -59.8 dB and the channel -46.0 dB, so the MOS resistor is the main
  source. Tying its n-well to vref or to out lowers its resistance and made it worse in the same
  test. No committed bench measures the LNA's own THD yet.

## LNA core reset after a transmit

- **The reset switch's charge at release.** The core is held (XM22 on, out tied to inn) while
  the column transmits, and the held core samples the transmit's residue. When hold falls, the
  channel charge of XM22 (pfet_01v8_lvt, w 0.42, l 0.5) split onto inn and put a 20 mV step on
  the output at code 7, which decayed with Rfb Cf (2.1 MOhm, 0.317 pF, about 0.7 us) and missed
  the 1 us recovery: tr_recovery at tt read 0.80 us (benches/tr_recovery.sp, schematic of
  tr_switch and lna_core). Fix: XM22 as two fingers of w 0.42 (w 0.84, nf 2, 22 kOhm on) and a
  half-size dummy XM23 (w 0.42, l 0.5, drain and source on inn, gate on por, body on vdd) that is
  driven the other way and takes that charge back; the same run read 0.30 us. Neither recovery
  figure has been rerun on the extracted core.
- **Layout.** XM23 and the two fingers of XM22 share one diffusion in the PMOS band's n-well, in
  one orientation and finger width: inn, XM23, inn, XM22, out, XM22, inn, with its right inn
  strip straight above Rfb's inn end, so that the inn stack rises through both; Rfb keeps its
  own row. porb reaches the switch's gates on a bar above, por the dummy's gate on a bar below,
  each strapped on met1 to the reset inverter's lines. The outline (83.4 x 87.9 um) and every
  port label are unchanged. `signoff run signoff/lna_core.toml -j 2` of 2026-12-22
  (build/signoff/lna_core) ends SIGNOFF PASS: DRC clean, LVS matching uniquely (XM23 extracted
  as one device with both diffusions on inn), fault_layout caught by LVS, and the LNA alone
  (benches/block/lna_alone.sp, extracted core) reads 4.50 nV/rtHz at tt, 4.16 at ss_cold, 5.30
  at ss_hot and 5.29 at ff_hot against 6.5 (4.50, 4.15, 5.29 and 5.29 in the datasheet's run
  before). `signoff extract` gives 29.4 fF of wiring on inn and 58.7 fF on out, against
  28.6 fF and 58.2 fF extracted from the previous drawing (layout/lna_core.py at 76086ef).
- **A fault's build stopped at the strip.** The first full run failed its faults check: the
  fault's build was `make build`, which stops at layout/rx_channel.py, since the strip still
  lands on lna_in's pin in, which lna_in no longer has. fault_layout was built as
  build/gds/lna_core.gds alone for that run; with the strip redrawn it is built by `make build`
  again.

## LNA input network

- **Drawn: spacing to the substrate tap.** The first GDS of layout/lna_in.py failed DRC
  (`signoff run signoff/lna_in.toml --only drc,lvs,pex`; LVS matched): Rin's gate bar stood 0.1 um
  above the p-tap along the bottom edge, so its poly contacts came within 0.235 um of the tap's p+
  implant (Magic licon.9 + psdm.5a, 357 places) and its li 0.16 um from the tap's (li.3, 0.17 um);
  XM9's p+ implant stood 0.34 um from the tap's (KLayout psdm.1, 0.38 um). Rin's row moved 0.4 um
  and XM9 0.2 um up; DRC is clean and LVS matches.
- **Drawn: in to inn through the plates.** The extraction puts 50.9 fF from in to inn under the
  eight met4 stripes that reach Cin's top plates, through the capm plate's shield (as with Cf in
  the core); it lies in parallel with Cin's 8 pF (0.6 %) and is left as drawn. in's capacitance to
  every other net is 73.6 fF, of which the met3 sheet's own area and edge capacitance (132.2 x
  31.75 um at Magic's 12.37 aF/um2 and 40.99 aF/um) make 65.3 fF; the rest, about 8 fF against the
  60 fF budget, is the strap to the bottom edge, the switch's stub and their vias, and 6.7 fF to
  vdd, which by hand estimate is mostly the sheet's 132 um lower edge 0.84 um above the vdd bus
  (`signoff run signoff/lna_in.toml`, its extracted netlist).
- **fault_lna at the typical corner.** With the input switch's gate on por (tests/faults/fault_lna.patch,
  applied to a copy of the tree and rebuilt), `signoff sim signoff/rousonic.toml ac` reads a code-7
  gain of 38.34 dB at tt, inside the gain row's 38 to 42 dB (40.12 dB unpatched; lna_in, lna_core
  and the TGC extracted in both): the switch's 2.4 kOhm stands beside C0 and Cin, 13.7 pF or
  1.53 kOhm at 7.58 MHz, and takes only about 1.8 dB. At ss_hot the same run reads 37.79 dB and
  the row fails; ss_cold and ff_hot were not run with the fault, nor signoff's faults check.

## Input network at vss

lna_in's DC level moved from vref to vss: Rin runs from in_lv to vss and the input reset switch
and its driver left the cell. Rin is six nfet_01v8 of 0.5/20 um in series, gates on vg from a
diode replica (21/4 um) fed from vdd through 13 legs of res_high_po (1404 squares) drawn under
Cin. Figures are from `signoff run signoff/lna_in.toml -j 2` of 2026-12-22 (SIGNOFF PASS), on the
extracted input network with the core's schematic, unless another run is named.

- **Model bin at w 0.42, l 20.** The first string, six nfet_01v8 of 0.42/20 um (the old Rin's
  size), stopped ngspice at ss: the bin's parameter check reads pclm = -0.0043 and aborts the
  operating point (a one-device deck at ss, 0 and 85 C; tt and ff run, as do w 0.5 at l 20 and
  every w at l 15 or less). The string's devices are 0.5/20 um.
- **The ratio's cost in area.** At a few uA of feed, Vt / I is about 10 kOhm, so a 20 MOhm string
  needs a unit about 2000 times weaker than the replica. A replica of the string's own length
  (l 20) would be about 100 um wide; a 4 um long replica carries the ratio in 21 um. On a
  schematic sweep (hand deck, sky130 models at ss and ff, 0 and 85 C, passives low and high,
  1.62 and 1.98 V, 17 corners with tt) the short replica spread Rin by 2.41 against 2.33 for a
  replica of the string's length, so the mismatch of lengths costs little. The feed's 1404 squares
  of res_high_po (0.46 MOhm, 2.0 to 3.5 uA) would have made the cell about 20 um taller (by hand) in the
  band; the legs lie under Cin's met3 plate, where the extraction puts 4.4 fF between them and
  in_lv and 12 fF between in_lv and vg.
- **First centring.** With an 18 um replica the extracted string read 12.6 MOhm at ff, 0 C,
  passives low, 1.98 V and 29.4 MOhm at ss_hot, 1.62 V (`signoff sim` of the Rin bench on a copy
  of signoff/lna_in.toml's setup with the crossings' corners), 1.25 above the window's floor and 1.7
  under its ceiling. The replica went to 21 um (Rin up about 13 %), which evens the two margins.
- **fault_lna's build.** The first full run failed its faults check, as the fault's build
  (`make build`) stopped in layout/rx_channel.py, which still lands on lna_in's former pin `in`.
  The fault was built as lna_in's GDS alone (`make build/gds/lna_in.gds`) until the strip followed
  the new pins; that run ended SIGNOFF PASS with the fault caught by lna_in_rin (0.97 to 1.55 MOhm
  over the four corners, strong inversion with the gates on vdd). With the strip redrawn the fault
  is built by `make build` again, as is the core's fault_layout.

Rin, extracted, with 1 mV across (benches/block/lna_in_rin.sp): 20.4 MOhm at tt, 25.0 at ss_cold,
33.4 at ss_hot, 18.1 at ff_hot (the sign-off run above). At the crossings, by hand:
`signoff sim` of the same bench with a configuration in /tmp holding the four locked corners, the
four of benches/block/crossings.toml and ff, 0 C, passives low (not in that file), each at
`--at vdd=1.62,1.98`, on the extracted network of this drawing:

| corner | 1.62 V | 1.98 V |
|---|---|---|
| ss_cold (passives high) | 25.0 | 20.8 |
| ss_hot (passives high) | 33.4 | 27.7 |
| ff_hot (passives low) | 21.5 | 18.1 |
| ss_cold_rc_low | 21.0 | 17.5 |
| ss_hot_rc_low | 27.8 | 23.1 |
| ff_cold_rc_high | 19.8 | 16.6 |
| ff_hot_rc_high | 25.8 | 21.6 |
| ff, 0 C, passives low | 16.7 | 14.0 |

All sixteen lie in 14.0 to 33.4 MOhm, inside 10 to 50. Mismatch was not simulated. LNA-alone
noise through C0 in the same sign-off run: 4.49 nV/rtHz at tt, 4.14 at ss_cold, 5.29 at ss_hot,
5.27 at ff_hot (4.50 at tt before the change, `signoff sim signoff/lna_in.toml lna --corner tt`).
Supply ripple through the input network alone, by hand: the extracted lna_in with 1 V of AC on
vdd through 0.5 Ohm, C0 (5.72 pF) from in_lv to ground and inn held at AC ground, gives in_lv
referred to the source through C0 at -62.3 dB at tt, -63.6 at ss_hot and -61.2 at ff_hot
(7.58 MHz); the channel's psrr bench was not run with the new network.

## TGC

- **DC gain.** The first second stage, a pfet common source at L = 0.5 um (gm/gds 22) loaded by the
  16 kOhm ladder, gave 56 dB open loop, and code 7 read 19.71 dB. At L = 1 um with the loads'
  current density (gm/gds 71) the open loop is 62 dB and code 7 reads 19.88 dB (TGC block bench,
  tt, crossings run). Code 7's phase margin is 66.2 deg at tt in the channel's tgc_loop bench.
- **Input-pair noise.** At 70 uA and gm/ID 16 the models give about 1.7 times the long-channel
  thermal noise, which put the TGC over 10 nV/rtHz at its input. A 160 uA tail and a W = 33 um
  pair (gm 1.33 mS) brought it under 10 nV/rtHz; the Miller capacitors were scaled to hold beta.GBW
  near 30 MHz. With today's 74/1.12 pair the TGC block bench reads 9.24 nV/rtHz at code 7, tt
  (crossings run).
- **Nulling resistor.** With 2.9 pF of Miller capacitance at code 0 the zero lands near the
  crossover: 1.6 kOhm cost 0.37 dB at code 0 and widened the range to 14.42 dB, 0.4 kOhm left
  69.5 deg. 0.8 kOhm (about 2.4/gm2) gives losses of 0.16 and 0.12 dB at codes 0 and 7.
- **Offset under mismatch.** The offset bench (benches/offset.sp, 30 fixed-seed mismatch samples
  at tt, TGC output against vref at code 7) read -65.0 to +79.3 mV for the mean +/- 3 sigma with
  the pair at 33/0.5 and the loads at 48/1, on the LNA core's schematic (`signoff sim
  signoff/rousonic.toml offset --corner tt --samples 30` on that earlier design). The TGC's share was 20 mV of sigma at the output, the LNA's
  10.5 mV. At 3x the area of both (57/0.87 and 84/1.73) the bench read -44.6 to +55.7 mV, inside
  the 60 mV row but not inside 48 mV, which leaves 20 % for the spread of a 30-sample estimate.
  The pair is now 74/1.12 (5x) and the loads 84/1.73 (3x), at the same gm/ID and currents:
  -47.2 to +39.3 mV with the extracted LNA core in the same command, and -53.2 to +44.9 mV in
  `make signoff` after the later LNA and TGC bias changes, which redraw the samples. That is
  inside the 60 mV row but leaves 11 % rather than 20 % for the spread of a 30-sample estimate.
  In that run the LNA output's offset has a sigma of 0.83 mV (8.3 mV at the TGC output) and the
  TGC's own part 12.3 mV at its output. With the pair's mismatch taken out (mult=1e6 on XM1 and
  XM2, which in the kit's models divides only the mismatch term) the TGC's part falls to 4.8 mV,
  and with the loads' taken out to 9.4 mV, so the pair and the loads carry about 11 and 8 mV of
  it, near twice what the pair's Vth constant alone predicts. Loads at twice their area again
  (119/2.45) read -50.0 mV and took tgc_pm at ff_hot to 56.3 deg, so they were not kept. Each of
  these is `signoff sim signoff/rousonic.toml offset --corner tt --samples 30` on a copy with
  that change. With the Miller plate ties (below) the same seeds read -47.2 to +42.3 mV in `make
  signoff`, against -39.3 to +32.4 mV on the layout before them (rerun the same day). The ties
  carry no DC current at code 7, where every plate they hold sits at out's level: on the schematic
  the offset over those seeds is -44.8 to +42.7 mV with the ties' drains on their plates and the
  same to 0.01 mV with the drains left open. The move comes from the seven added nfet_01v8_lvt,
  which shift the kit's per-instance mismatch draws, and leaves 21 % of the 60 mV row.
- **Phase margin with the larger pair.** The pair's gate went from 77 to 388 fF on the tap pole and
  the mirror pole from about 220 to 70 MHz, and tgc_pm at ff_hot fell from 64.9 to 46.8 deg
  (`signoff sim signoff/rousonic.toml tgc_loop --corner ff_hot` on that step). The Miller capacitors are 1.6 times larger,
  which lowers beta.GBW at every code alike (crossover 19 to 22 MHz at tt), and Rz went from 0.8
  to 1.0 kOhm: 61.9 deg at ff_hot, code 7. A resistor in series with
  each Miller unit, sized for one zero at every code, lost margin at code 0, because it forms a
  pole near 60 MHz with the 1.07 pF gate of the second stage.
- **Glitch at each code step.** The echo bench showed a spike of 17.8 to 28.0 mV on the output
  within 3 ns of every step at tt, and up to 50.6 mV at ff_hot (`glitch_mv`, measured on the echo
  results of `make signoff` before the change). Simulations with the code pins driven directly
  and no echo, which are not kept as a bench, separated the causes. Each step up turns one Miller switch off, and its channel
  charge (10 to 25 fC) reaches nz and, through the floating unit capacitor, out in under 1 ns.
  With the Miller switches held on most of the spike went away. The tap switches, one turning on and
  one off, mostly cancel each other's charge. Each Miller switch gate is now driven by
  `tgc_slow_buffer`, which turns the switch on fast and off with a current mirrored from the
  bias, 0.5 uA for the largest switch and in proportion to width for the others. The charge
  then arrives over 15 to 30 ns as a current that the loop follows. A first try, with a long
  always-on PMOS as the pull-up, pulled the switch gate 0.5 V below ground while its own channel
  formed, which turned the switch harder on and kicked the output the other way. Result: 5.0 mV
  at tt, 3.9 mV at ss_cold, 6.6 mV at ss_hot and 7.4 mV at ff_hot against the 10 mV of the own row
  `echo_glitch`. A step down, at a new fire, still turns a
  Miller switch on fast; it falls outside the echo windows and no bench measures it.
- **Cost of the lower beta.GBW.** Against the former TGC on the same extracted LNA core, code 7
  read 38.74 instead of 38.88 dB at ss_cold and the range 14.67 instead of 14.35 dB (`signoff sim
  signoff/rousonic.toml ac --corner ss_cold` on both), which the smaller Cf then recentred (LNA
  section).
- **Bias diode.** With low-corner resistors at ss, 85 C the bias current is 15.3 uA, and the
  TGC's pfet_01v8 bias diode left the bias block's ib_tgc cascode XMOC2 18.6 mV from triode at
  1.62 V (headroom bench at that crossing). The diode, its mirror and the current sources of the
  Miller switch drivers are pfet_01v8_lvt of the same sizes, so their ratios hold.
- **Block bandwidth against the 30 MHz budget: three attempts, none adopted.** The TGC block
  bench reads its upper -3 dB point, lowest of the eight codes, at 20.8 MHz at ss_cold (code 0) and
  48.2 MHz at ff_hot, against the architecture's 30 MHz at every code. The spread is the bias's:
  the constant-gm reference makes gm follow 1/R of res_high_po and the Miller capacitors are MIM,
  so beta.GBW moves with 1/(RC), while the phase margin at ff_hot (61.9 deg at code 7) leaves no
  room to raise it there. Each attempt below was run on a scratch copy of the cell with the TGC
  block bench and the channel's tgc_loop (`signoff sim` of a scratch configuration that names the
  copy, corners ss_cold and ff_hot, and for the third also ss, 85 C, RC low and ff, 0 C, RC high):
  1. Miller capacitance cut at the low codes, where the phase margin was 75 to 89 deg (1.45 times
     less at code 0, down to none at code 7): code 0 went to 42 MHz at ss_cold, but code 7 stayed
     at 26.5 MHz, and the ff_hot margin fell to 58.5 deg at code 2. Limited by code 7.
  2. The second stage's pfet at L = 0.5 um (W/L kept, a quarter of the gate capacitance on n1) at
     1.5 times the current (558 uA, sink widened with it), with the Miller capacitance cut 1.23
     times at code 7 to 1.57 times at code 0: 30.6 MHz at ss_cold and 32.6 MHz at ff, 0 C, RC high,
     with the least margin 61.7 deg. The channel held every specification row at the four corners
     (f_high 29.9 MHz or more, THD -44.3 dB at worst, idd 1.96 mA at tt), but the own row
     `echo_glitch` read 10.3 mV at ss_hot and 10.9 mV at ff_hot against 10 mV. Taking the two
     changes apart at ff_hot, the second stage alone raised the glitch from 7.4 to 10.3 mV and the
     capacitors alone to 8.2 mV.
  3. The glitch of attempt 2 mended at the Miller switches: their widths scaled with their smaller
     capacitors (charge in proportion), then their drivers' turn-off slowed 2.5 times. Neither moved
     the glitch (10.3 and 10.7 mV at ff_hot), so it is the faster loop following the tap switches'
     charge at each step, not the Miller switches'.
  The design stays as it was: 20.8 MHz at ss_cold is the best figure that keeps every met row. The
  budget's purposes are held by the specification's rows (the channel's f_high at least 25.3 MHz,
  steps 1.94 to 2.17 dB, range at least 14.31 dB), and signoff/pending keeps the miss.
  On the drawn TGC, with Rz at 1.45 kOhm, the block bench reads 21.2 MHz at ss_cold (1.62 V, code
  0; 23.6 MHz at 1.98 V), 22.1 MHz at ss_hot and 45.6 MHz or more at the slow crossings with
  passives low (`signoff sim signoff/tgc.toml tgc` and `signoff sim benches/block/crossings.toml
  tgc --at vdd=1.62,1.98`, extracted TGC): still under the 30 MHz budget.
- **Drawn: phase margin lost to the ladder's heads.** On the first extraction of layout/tgc.py the
  channel's tgc_loop read 59.7 deg at ff_hot, code 7, against 62.0 deg on the schematic without
  wire estimates (`signoff sim signoff/rousonic.toml tgc_loop --corner ff_hot`, with and without
  `--schematic`). Runs of the same bench on copies of the extracted netlist with groups of
  capacitors taken out (a scratch configuration naming the copy as `extracted`, not kept) found
  the cause: without the ladder nodes' 109 fF to vss (the substrate) 62.1 deg; without out's 187 fF
  59.9, n1's 76 fF 59.7, inm's 60.1, the 73 fF between ladder nodes 59.6. The 109 fF sits
  mostly in the units' poly heads, whose length the contact rules fix, and it rolls the feedback
  factor off near the crossover. Fix: Rz from 1.0 to 1.45 kOhm (l 2.0 to 3.0 um), which moves
  the left-half-plane zero lower: 60.5 deg at l = 2.4 um and 61.7 deg at l = 3.0 um (ff_hot,
  code 7, extracted TGC).
- **Drawn: step glitch from the decoder's wiring.** The first echo run on the extracted TGC read
  echo_glitch 22.5 mV at ff_hot against 7.4 mV on the schematic (`signoff sim
  signoff/rousonic.toml echo --corner ff_hot`). A scratch deck that steps the code pins through
  0 to 7 with no echo (not kept) gave 26.6 mV there, 8.9 mV on the schematic. With capacitors
  taken out of the extraction as above: all decoder nets 7.3 mV; the tap gates (swb) alone 16.6
  mV; the code lines and their inverters alone 17.3 mV; the ladder, inm and the Miller drivers'
  nets changed nothing. At the step from code 3 to 4 the new tap's gate (swb4) fell 0.4 ns after
  the old one's (swb3) rose, against 0.1 ns on the schematic: the old tap turns off on the first
  input to change and the new one turns on on the last, through the second inverter of each bit
  and the three-high nmos stack, both slowed by about 23 fF of wiring on each line. Fixes, each
  on the scratch deck at ff_hot: each bit's true polarity from its own lightly loaded inverter
  (Xi0n to Xi2n) instead of from the loaded complement, 15.4 mV; the nand3 stack at 3 um instead
  of 1 um, steps 2 to 7 at 2.8 to 5.6 mV but step 1 at 12.4 mV; Miller unit 0's gate from its own
  nand3 (Xg0), so that swb0 carries the same load as the other tap gates, 13.1 to 12.4 mV at step 1. Step
  1 was the bias: the street of swb0 ran 1.6 um beside the ib trunk for about 80 um (3.9 fF), so
  each edge of tap 0's gate kicked ib and with it the tail and the sink. A vdd line on met4 between
  ib and the street took the coupling to 0.35 fF and step 1 to 4.6 mV; all seven steps are then
  2.8 to 5.6 mV on the scratch deck at ff_hot. The tap gates' street also runs at 1.4 um pitch in
  the order 0 4 1 5 2 6 3 7, so that the gates of successive codes, which switch together, are
  never side by side, and the decoder's tracks are 0.7 um apart.
- **Drawn: inm's wiring.** The first extraction put 53 fF on inm (the sum of every extracted
  capacitor on the net, as for the LNA core's inn): 19 fF to the taps inside the tap switches,
  where each inm strip ran beside tap strips on met1, 11 fF to the substrate, 11 fF to d1 and tail
  in the pair. The tap switches' and the pair's source and drain strips are now on li with met1
  only at their contacts, and the pair's gate bars 0.55 um off the diffusion: 36.3 fF (12.5 fF to
  the substrate, 7.8 fF to d1 and tail, 8.5 fF to the taps, 4.3 fF to the tap gates, 2.4 fF to in,
  1.8 fF to vdd). The budget of 30 fF is not met; most of what remains is the pair's gate bar,
  the 45 um line from the pair to the switches and the devices' own strips. Its effect is small:
  inm carries the pair's 0.39 pF of gate.
- **Drawn: inm's wiring, third attempt.** Each trial below was read as the sum of every capacitor
  on inm in `signoff extract signoff/tgc.toml tgc` (extracted layout). Kept: the gate strap ends at
  the pair's last a gate and goes up to met2 there, and inm's met2 lines (pair to switches, and
  along the switch column) are 0.14 um wide instead of 0.2 um: 36.0 fF (12.3 fF to vss, 4.0 fF to
  d1, 3.8 fF to tail, 6.7 fF to t0..t7, 3.7 fF to swb0..7, 2.4 fF to in, 1.8 fF to vdd, 1.4 fF to
  n1, nb and out). `signoff run signoff/tgc.toml --only drc,lvs` passes. Tried and dropped:
  - the line on met3 from past the nb trunk and on met4 along the switch column: 38.6 fF. Met3's
    0.3 um minimum width has as much fringe as met2, and the line crosses the met4 street of tap
    gates 4 to 7 (1.8 fF to swb7 instead of 0.6 fF);
  - gate bars 0.9 um off the diffusion instead of 0.55 um: 36.4 fF. 0.9 fF less to in, 1.4 fF
    more to vss from the longer gate ends;
  - the pair's tail and d1 tracks on met3: 36.6 fF. The coupling to d1 and tail stayed the same,
    so it comes from the devices' own strips beside the gates, not from the tracks.
  A 10 um stub of 0.14 um met2 on the line added 0.78 fF, about 0.08 fF per um. So the 45 um line
  is about 3.5 fF. The switch column's 32 um line lies over the n-well, which holds the 1.8 fF to
  vdd at most. With no wiring at all, inm would still carry about 31 fF. That is why this attempt stopped
  at 36.0 fF. The rest is in the devices: the pair's gate bar, li strips beside the gates in the
  pair and in the tap switches, and the switches' gates. To get under 30 fF the devices have to
  change. Narrower tap switches would do it, at the cost of more Ron and noise (a schematic
  change, not run). So would a floorplan with the switch column beside the pair, which moves
  the long lines onto the taps (not drawn). The channel, rerun on the extracted LNA core and TGC
  (bias and buffer from the schematic): `signoff sim signoff/rousonic.toml tgc_loop --corner
  ff_hot` gives 61.8 deg of phase margin at code 7 (61.6 deg before). `echo --corner ff_hot` gives
  a 5.69 mV glitch and steps of 1.95 to 2.14 dB. `ac --corner ss_cold` gives f_high 25.0 MHz and
  steps of 2.00 to 2.20 dB (1.98 to 2.21 dB over 10 mismatch samples).
- **Floating Miller plates.** The top plate of each Miller unit that a code turns off (nc0 to
  nc6) was held only by its switch's junction leakage. At ss, 0 C, passives low, 1.98 V the
  operating point of the tgc_loop bench at code 1 then failed in gmin and source stepping, ngspice
  fell back to its transient point with the LNA output at 1.129 V instead of 1.000 V, and the
  bench printed 50.0 deg at a 24.1 MHz crossover as if it were a result (crossings run of
  2026-12-22 on the earlier layout; Benches, below). Each unit now has a small lvt nfet (XMk0 to
  XMk6, 0.42/0.35) from its plate to `out`, gated by the unit's own switch gate, so that an off
  plate follows out. With both plates on out the capacitor carries no signal, and the tie adds
  only its junction to out; at ss, 0 C, 1.62 V with its source at 1.0 V it still conducts 2.9
  MOhm. Parking the plate at vref or near nz's level was weighed first: through a switch of a few
  kOhm the off capacitors (3.7 pF at code 7) would load out or leak into the Miller node, and a
  device resistive enough not to needs a channel so long that its gate loads the plate again. On
  the schematic the TGC loop's margin moved by under 0.05 deg at ff_hot, ss_cold and tt (`signoff
  sim signoff/rousonic.toml tgc_loop --schematic`). On the extracted TGC, code 1 at that crossing
  reads 75.9 deg at 31.9 MHz and the worst code 62.0 deg (code 7), with a true operating point;
  ff_hot holds 61.8 deg (`signoff sim benches/block/crossings.toml tgc_loop --corner
  ss_cold_rc_low --at vdd=1.98`, `signoff sim signoff/rousonic.toml tgc_loop --corner ff_hot`).
  The ties sit between the capacitor row and the switches' n-well, on a p-tap strip of their own,
  and make the cell 0.4 um taller.
- **Open.** No committed bench measures the TGC's own THD against its -50 dB budget yet. The
  channel figure at 0.4 Vpp is -44.95 dB at its worst corner, ss_hot, and -46.3 dB at worst over
  10 mismatch samples at tt.

## Bias and buffer

- **Late start-up.** A standard-pfet pull-up (|Vth| near 1 V) let the start-up kick act only once
  vdd passed about 1.6 V. The pull-up is now a stack of three lvt pfets (0.42/20 each).
- **por low early in the ramp.** Standard PMOS in the Schmitt trigger and the last inverter held por
  near 0 V until vdd reached 0.8 V, which would release the LNA reset during the ramp. Their
  pull-ups are now lvt, and por follows vdd from about 0.5 V.
- **Supply sensitivity.** The plain beta multiplier moved 5.7 % over 1.62 to 1.98 V, 1.7 % even
  at L = 8 um. Low-voltage cascodes in the core and cascoded outputs bring it to 0.64 %.
- **Slow settling.** At L = 8 um the mirror gate carried about 10 pF and the current settled 1.5 us
  after the ramp. With the cascodes in, L = 4 um serves.
- **ib_lna sink in triode.** The LNA's pfet_01v8 bias diode needs 1.31 V of VSG at ss_cold, which
  leaves its ib pin at 0.31 V. The headroom bench showed the cascoded sink 21 mV into triode at
  ss_hot and 1 mV from it at ss_cold. The ib_lna output is now the long XMO1 alone, with 206 mV of
  margin at ss_cold; the other two outputs keep their cascodes.
- **Buffer output level.** At L = 0.15 um the follower's Vth is about 0.57 V, which put the output
  near 0.36 V at ss_cold and the 0.4 Vpp swing close to the sink's saturation. At L = 0.5 um the
  output sits at 0.45 V at tt and 0.41 V at ss_cold.
- **por released at a low supply.** por's timer started as soon as the core conducted. On a 100 us
  supply ramp (startup_slow bench) por fell while vdd was 0.61 V (ff_hot) to 0.76 V (ss_cold),
  below vref, where the LNA cannot work yet, and at the end of the ramp the LNA output stood 7 to
  29 mV from its operating point, drifting back at about 0.15 mV/us. A trial with the timer held
  by an ideal threshold on vdd settled within 3 mV at the four corners for any release above
  1.1 V. A supply detector now clears the timer until vdd passes a pfet_01v8 diode and an lvt
  nfet diode, mirrored ten times against a 0.3 uA pull-up: 1.15 V at ss_hot to 1.48 V at
  ss_cold (1.13 to 1.52 V over the crossings). It adds 1.7 uA to the block's 31 uA at tt.

- **ib_buf sink in triode with low-corner passives.** At ss, 85 C with resistors and capacitors at their
  low corner the reference gives 15.3 uA, and the buffer's pfet_01v8 bias diode left its ib pin
  so low that the bias block's ib_buf cascode XMOC3 was 11.7 mV into triode at 1.62 V (headroom
  bench in the crossings run, doc/crossings.md). The buffer's diode and mirror are now
  pfet_01v8_lvt of the same size; XMOC3 keeps 446 mV there and the buffer's THD at 0.4 Vpp
  moves from -54.3 to -53.7 dB (buffer block bench).
- **Drawn buffer: met2 notch beside a via pad.** On the first GDS of layout/buf.py, out's drop
  from the follower's met2 line to the sink's passed 5 nm from a via pad of that line; the pad's
  370 nm met2 stood 35 nm out of the 300 nm line, and the notch between them failed met2.2 in
  KLayout and Magic (`signoff run signoff/buf.toml --only drawn`). The cell's met2 lines are now
  as wide as their via pads, 370 nm; DRC clean, LVS matching.
- **Drawn buffer: out's capacitance.** The follower sits alone in a deep n-well tub, so out carries
  the p-well's capacitance to the deep n-well (on vdd) as well as its wiring. In the extraction of
  `signoff run signoff/buf.toml -j 2` of 2026-12-22 (SIGNOFF PASS, capacitance only) out has 67.1 fF in all: 42.8 fF to vdd, 13.1
  fF to in, 6.5 fF to nd, 4.8 fF to vss. Of the 42.8 fF about 28 fF is the tub (its 235 um2 p-well
  at Magic's 120 aF/um2, a hand figure), kept small by a p-tap strip on one side of the follower
  only. The sink's and the follower's strips are on li, with met1 only under the vias to their
  met2 lines, so that out's strips couple less to the vss and vdd strips between them. The 13.1 fF
  to in is bootstrapped by the follower. The budget is 80 fF with the tub counted.

- **Drawn: the degeneration resistor in units.** XR1 split literally into four units of
  1 x 5.45 um (the single device's 21.8 um shared out) reads 8.43 kOhm against 7.29 kOhm at
  27 C (a throwaway ngspice deck on the kit's res_high_po, not kept): each unit adds a head of
  about 0.30 kOhm and 0.25 um of body, 15 % in all, which by the beta multiplier's I ~ 1/R^2
  would take about 25 % off every output current (estimated, not simulated). The units are 4.57 um long instead: the schematic's bias bench reads ib_lna
  10.363 uA at tt against 10.354 uA with the single device, 8.059 against 8.056 at ss_cold,
  9.926 against 9.846 at ss_hot (the heads' own temperature coefficient) and 14.935 against
  14.899 at ff_hot (`signoff sim signoff/bias.toml bias --schematic`).
- **Drawn: first DRC and LVS of layout/bias.py** (`signoff run signoff/bias.toml --only
  drc,lvs`). Islands of one row 0.3 um apart left 50 nm between their nsdm, psdm and lvtn
  rectangles (nsdm.1, psdm.1, lvtn.2, 0.38 um): each row now carries one implant, and lvtn
  where both neighbours are lvt, across its gaps. Two met2 drops of one net 0.4 um apart in the
  small devices' channel broke met2 spacing at their via pads, and two via2 of one net overlapped:
  the script's check of the drops now holds for drops of the same net too, and the pmos row
  starts 1.2 um left of the nmos row, where no drops meet. XPT's drain via sat 5 um up a strip of a 4 um
  diffusion, which left ramp open at XPT in LVS: it sits at the strip's middle. The left n-tap
  strip crossed the tap under the long pfets and doubled its contacts (licon, mcon): it is drawn
  in two pieces. The resistor array's psdm stood 0.365 um from the p-tap above it: the tap moved
  0.1 um up. Then DRC (KLayout and Magic) and LVS pass.

## Strip

- **por crossed ib_lna with the T/R switch in.** With the T/R switch at the in end, por first ran
  from the bias block's pin down the gap between the core and the bias block on met5, across the
  met5 line that takes ib_lna along the bias block's lower edge; the script checks wires only
  against the leaves' metal, so the two strip wires met and LVS found por and ib_lna as one net
  (`signoff run signoff/rx_channel.toml --only lvs`). por now goes straight down from its pin on
  the right of lna_in, clear of ib_lna's line, and LVS matches.
- **A net drawn wholly in one leaf.** The strip's in is now the switch's own met3 sheet, so the
  strip's extraction and the switch's carry the same capacitance on it, and benches/lib/wiring.py
  stopped on a difference of -1e-30 F. It now takes a difference under 0.001 fF as none.
- **lna_in's por out of reach.** The strip's script checks every via stack that lands on a leaf's
  pin against the leaf's own metal, and the first strip stopped at lna_in's por (its gate strap on
  met1, 0.35 x 0.3 um), whose met2 pad would have touched porb's met2 line beside it. A met1 strap
  run from the gate bar to the gap between XM9's well and the driver's crossed porb's drain strip:
  `signoff run signoff/lna_in.toml --only lvs` found por and porb one net, and Magic and KLayout
  found the landing's contacts 0.3 um from XM9's gate contact. The gate bar's poly now runs on
  past XM8's vss strip to a contact of its own on the right, with a via stack to met3 where the
  port is labelled; lna_in's DRC and LVS pass, and the strip lands on it from met5.
- **Strip GDS without its leaves.** layout/draw.py's `write` puts only the top cell into the
  library, and LVS of the first strip found "places cells that it does not hold". The strip's
  script writes the top cell with every cell it references.
- **First DRC of the strip.** A supply stub centred on an odd nm (the TGC's vdd stub) put its via
  stack off the 5 nm grid (x.1b in KLayout), and the stack landing on the buffer's 0.3 um in line
  left a 35 nm notch at the line's end (met2.2 in Magic). Stubs are centred on 10 nm, and a met2
  patch as tall as the pad runs from the landing to the line's end. Then `signoff run
  signoff/rx_channel.toml --only lvs,drc` passed.
- **Strip bench.** `ac lin 2 7.58e6 7.59e6` gave ngspice one data row, and indexing it failed
  ("indexing a scalar"); the bench reads the gain at one point (`ac lin 1`).
- **Wiring between blocks.** The cells' wire estimates (in 20 fF, lna_out and tgc_out 15 fF, por
  10 fF, nb 15 fF, nd 10 fF) are gone; benches/lib/wiring.py writes benches/lib/wiring.spice from
  `signoff extract` of the strip and of each leaf, each net's capacitance in the strip less its
  leaves' own: in 7.6, inn 7.7, lna_out 8.3, tgc_out 9.9, por 32.8, ib_lna 15.5, ib_tgc 21.9,
  ib_buf 33.1 and out 1.0 fF. por and the three bias lines run the strip's length on met5.
  tests/test_wiring.py holds the file to a fresh extraction in every `make test`.

## T/R switch

**The first ring timer.** A plain RC delay with a vdd / 2 trip cannot hold t_ring in its window:
res_high_po times the MIM spans 0.787 (ff_hot) to 1.305 (ss_hot) of its tt value, 1.66 : 1, while
0.25 to 0.35 us allows 1.40 : 1. The first timer tripped on an nfet in weak inversion against a
0.3 uA pfet source, whose threshold sits near the nfet's vth, so that ln(vdd / v_trip) grew where
the RC fell (ff, 1.98 V) and shrank where it rose. It held the window at the four locked corners
(256.8 to 345.3 ns extracted) but nowhere else; see "Ring timer at the crossings" below for what
it did there and "Timers on one ramp" for the timers that replace it.

**Reservoir droop.** When rx rises after a transmit, Mtr's 0.13 pF gate takes about 70 mV from
the 3.2 pF reservoir, which came back through Rr in about 0.3 us. Mtr's channel charge followed,
so in_lv moved by about 0.5 mV after the LNA was released: at code 7 the output dipped by 30 mV
and tr_recovery read 1.98 us at tt (schematic of tr_switch and lna_core, dev configuration). A
pfet beside Rr, on while hold is high, refills the reservoir while the LNA is still held and
opens with hold; in_lv then stays flat to within 0.05 mV after the release. The ripple filter is
unchanged in receive.

**The held LNA core.** See "LNA core reset after a transmit": its reset switch was weak enough
that the held core amplified the ring on in_lv and the release sampled it onto Cf.

**Start-up at 1.98 V.** At the crossings (`make crossings`, doc/crossings.md) the start-up bench
reads up to 5.49 us at ss, 0 C, passives low, 1.98 V (4.82 us at 85 C there, 2.94 and 2.74 us at
ss with its own passives at 1.98 V), against 2.38 us at most before the T/R switch and 5.97 us with
the first ring timer; the limit is 10 us. With the first timer, a rerun of that deck with more nodes
saved shows the reference settled at 1.2 us and the LNA held at vref until hold falls near
2.6 us; after it, in_lv steps by -0.5 mV as Msh opens and then rises slowly, to +0.77 mV at
7.9 us, and the LNA output follows it through Cin (about -11 mV at 5 us) and comes back as in_lv
does. The likely cause is Rin's string itself: its five inner nodes are charged through the
gates' channel capacitance while vg rises at power-up, and they settle only through the string's
own 25 MOhm, several microseconds, after Msh lets in_lv go. This was not traced further; the
locked corners read 1.65 to 2.06 us, and the row holds everywhere.

**Mtr's own noise in .noise.** A one-device deck (Mtr at VGS = vdd, 0 V across it, into 1 kOhm)
gives an input noise of 0.61 nV/rtHz at tt and 0.99 nV/rtHz at ss_hot, 70 % and 84 % of
sqrt(4kT / gds) from the same operating point (46 and 71 Ohm): the model's channel noise of the
MV device reads low, not negative. Mtr's share of the channel's noise power at ss_hot is about
5 %, so the shortfall is under 0.05 nV/rtHz of the input-referred figure.

**tr_noise.** With the idle pulser's 1 pF on the column the code-7 noise reads 6.52 nV/rtHz at
ss_hot against the 6 nV/rtHz row (`signoff sim` tr_rx, ss_hot, schematic of tr_switch, other
leaves extracted). The 1 pF and Mtr's 0.15 pF divide the source ahead of Cin, which raises the
input-referred noise of the whole LNA by about 13%; Ron's own noise is a small part. Attempts:
1. As designed (Mtr w 80): 6.52 nV/rtHz.
2. Mtr w 40 and w 120 (Ron 145 and 49 Ohm at ss_hot): 6.57 and 6.54 nV/rtHz; Ron is not the
   lever, since a wider switch adds capacitance on the column.
3. The LNA's current raised through the bias block's ib_lna mirror, every LNA device at its size:
   +25% gave 6.08 nV/rtHz at ss_hot with 2.146 mA at tt; +35% gave 5.94 nV/rtHz with 2.233 mA at
   tt, over the 2.2 mA the architecture allows (schematic bias block, headroom 51 mV at ss_cold).
   The current that fits the budget (about +31%) would leave no margin on the schematic, and the
   extracted channel reads about 0.2 nV/rtHz higher than the schematic one.
Closing it within 2.2 mA needs a lower Cp/Cs in the core (a larger Cin with Cf scaled, or a pair
with less gate capacitance per gm), which means redrawing lna_in and lna_core; the row stays in
signoff/pending with its figure.

**Ring timer at the crossings.** The crossings configuration runs the switch's bench and tr_echo at
tt and at every crossing of 1.62 and 1.98 V with 0 and 85 C for tt, ss and ff with their own
passives and for ss and ff with the passives against them (`signoff sim benches/block/crossings.toml
tr_switch tr_echo`, tt and then the ten other corners at `--at vdd=1.62,1.98`; the switch extracted,
the first timer with Rd's units at 20.6 um). t_ring reads 182.4 ns (ss, 0 C,
passives low, 1.62 V) to 429.6 ns (ff, 85 C, passives high, 1.98 V) and leaves its 250 to 350 ns
window at 11 of the 20 crossings. It grows by 11 to 14 % from 1.62 to 1.98 V, and the locked corners
pair ss with 1.62 V and ff with 1.98 V, where the supply offsets the process: ss, 85 C at 1.98 V
reads 388.5 ns and ff, 0 C at 1.62 V 202.7 ns. Where the passives go against the transistors the RC
and the detector's trip add their spreads, as expected above. t_gap holds everywhere (36.4 to 74.7
ns). tr_echo_1mm misses at ff, 0 C (-15.55 dB at 1.62 V, -1.37 dB at 1.98 V) and at ss with the
passives low (0 C, 1.98 V: -130.0 dB; 85 C: -80.3 and -29.2 dB), tr_echo_2mm at the last three
(-107.5, -7.83, -0.59 dB). In the run at ss, 0 C, passives low, 1.98 V (ring 206.7 ns), rerun in
ngspice alone with more nodes saved, the LNA output falls to near ground after hold falls at 1.10
us, with in_lv at -56 mV, and has crept back only to 0.44 V at the record's end (3.9 us), while the
TGC and buffer outputs stay at ground; the bias block's nodes do not move. At 1.62 V the same corner
rings for 182.4 ns, releases with in_lv at -70 mV and keeps both echoes (-0.30 dB), so the ring's
length alone does not decide the loss (see "Timers on one ramp" for what does). No run's log holds
a transient operating point.

**Timers on one ramp.** The cause is in the timer's references. Over the passives' corners and 0 to
85 C res_high_po spans 0.843 to 1.175 of its typical value and the MIM 0.886 to 1.120, so their
product spreads 1.76 : 1 whatever the trip does, and the weak-inversion trip, which follows the
transistors and the supply, can offset it only where the transistors and the supply move with the
passives. The timers now run from one RC and compare it with references that are ratios of vdd
(cells/tr_switch.spice): d is held at vss while tx is high and rises through Rd into Cd when tx
falls; a comparator drops sh when d crosses vt and a second one drops hold when it crosses vt2, one
unit of Rt above vt, so t_gap is a fixed fraction of the same time constant. Cd is pmos gate on
vdd over a well of its own on d, in accumulation, whose oxide the kit holds within 1% over its
corners (a 10 x 10 um gate in `.ac`: 7.54 to 7.77 fF/um2 at 0.7 V, 8.37 to 8.41 at 1.6 V,
over tt, ss and ff at 0 and 85 C); the model does not vary the oxide with the corner, and a real oxide's few percent would
move t_ring by as much, which was not simulated. Rd is res_high_po 2.85 um wide, where the poly's
width offset at the fet corners moves it 0.4% (3.4% at 0.35 um); its high and low corners, 1.34 : 1
at one temperature, are what remains of the window's 1.40 : 1. vt is 0.39 vdd plus
0.06 of a diode-connected pnp's emitter voltage (-1.8 mV/C), through units of one width, and each
comparator's lvt pair has its reference side four times as wide, so that it trips about 45 mV
(ptat) below its reference: together they take out Rd's temperature coefficient, and their
absolute parts cancel each other's pull on t_ring from the supply. On a hand deck of the switch's
schematic with its block bench (tt and the 20 crossings) t_ring spread 1.373 : 1, of which Rd's
corners make 1.350, the fet corners 1.008 a side (Rd's poly width and the comparators), and the
supply and temperature under 0.3% each. Failures on the way, each on that hand deck or on the
channel's tr_echo deck at ss, 0 C, passives low, 1.98 V (schematic leaves):
- The first reference took its diode share from a pd2nw diode through res_xhigh_po units: the
  channel's operating point failed there (source stepping stopped on an xhigh unit's inner node)
  and fell back to a transient one, as known-traps.md warns of that resistor. The units are
  res_high_po.
- With res_high_po units the operating point there still failed in some trials. Ten trials each,
  with Rd's length moved by -3 to +9 % (a DC-neutral change), on the `op` of that deck: the first
  timer converged in 10; the diode reference with hold (the LNA core's reset) tied low inside the
  switch in 10, but not with hold as drawn, so the failures come from hold changing state on the
  way to the solution. The pd2nw diode gave way to a pnp (its model gives -1.8 mV/C against the
  diode model's -2.9 at 6 uA), and the final timers converge in 2 of 10 as they stand and in 10 of
  10 with 1 TOhm from every node to ground (ngspice's rshunt option, now set in the configurations
  that simulate the switch). The pnp's smaller temperature share needed more of its absolute
  voltage, which made t_ring fall 2% from 1.62 to 1.98 V; the comparators' ptat offset, which
  pulls the other way, was added for it.
- With the gap timer of the first design (31 to 71 ns over the crossings on the schematic) and
  t_ring at 256.7 ns the 1 mm echo there read -4.13 dB. When Msh opens, in_lv takes about 30 mV
  of the ring's motional charge and keeps ringing about it (33 mV and +-16 mV in the record), and
  while hold was still high, 35 ns later, in_lv's rise through Cin and the held core's 22 kOhm
  reset switch pulled lna_out down far enough to take out to 0 V; after hold fell the output
  stayed near 0 V for about 1 us (likely the core's mos feedback resistor, body on vdd, at 0 C and
  1.98 V; not traced further). With t_gap at 50 ns the same echo read -0.32 dB, and with Rd's
  units 12% longer (t_ring 287 ns) +0.07 dB. The gap is now the second comparator's, 46 to 65 ns
  over every crossing.
- After power-up d already sat at vdd, so hold fell with sh when por fell, and the core was
  released as Msh opened: the LNA output stepped at hold's fall and start-up at tt read 2.11 us
  against 1.65 before (`signoff sim benches/block/crossings.toml startup --corner tt`). XMd2
  holds d at vss while por is high too, so that sh and hold fall t_ring and t_ring + t_gap after
  por; start-up at tt reads 1.65 us again.
The extracted switch, with Rd's units trimmed to 38.5 um, reads t_ring 253.3 ns (ff, 85 C,
1.62 V) to 347.7 ns (ff, 0 C, passives high, 1.62 V) and t_gap 46.8 to 65.5 ns over tt and the 20
crossings, and the channel's 1 mm and 2 mm echoes after a transmit hold within 0.59 and 0.12 dB
everywhere there (`make crossings`, doc/crossings.md); the ring time's margins to its window are
1.3% and 0.7%. Mismatch was not simulated. The timers draw
20 uA from vdd in receive at tt (operating point of the switch's bench, schematic), against none
before.

## T/R switch layout

layout/tr_switch.py first drew the switch in 132.6 x 63.6 um: Mtr (nfet_g5v0d10v5) under hvi in a
p+ guard ring at the bottom left, the logic in two rows about a channel of met3 tracks beside it,
and the three MIMs in a row above with the resistor strings under them. Runs named `signoff run` or
`signoff sim` below are of signoff/tr_switch.toml; figures of the drawn cell are extracted. The
bullets up to "Ring time on the drawn cell" are of that first layout, with its MIM timers.

- **Tracks shorter than their pins.** The first GDS left 35 nets in the layout against 21 in the
  schematic (`signoff run --only drc,lvs`): the channel assigned its tracks before the pmos row was
  drawn, so each track spanned only the nmos row's pins and the pmos row's drops landed beside
  their tracks. The pmos row's pins now reserve their x on their nets' tracks before the tracks
  are assigned; LVS matches.
- **Drops of the two rows.** With 0.8 um strips the two rows' met2 drops stood 0.475 um apart
  inside each island, and no offset of the pmos row (-1.5 to +1.5 um in 25 nm steps, with 0.6 to
  1.1 um between islands) cleared every pair that overlaps in height. The strips are 1.6 um wide,
  so that strips and gates stand 0.875 um apart, and each nmos island is placed at the first x
  right of its neighbour where its drops stand 0.43 um (a via pad's half, a drop's half and the
  0.14 um space) from every pmos drop.
- **Landings of one net.** An nmos and a pmos drop of one net landed 0.46 um apart on one track, so
  their via pads stood 0.09 um apart (KLayout m2.2 and m3.2, Magic met2.2 and met3.2), and a MIM's
  vss via stack fell on a resistor's drop, which joined d and e to vss in LVS. Landings of one net
  closer than 1 um on a track share one pad, and each MIM's vss stack takes the first place 1 um
  from every drop.
- **Ring time on the drawn cell.** With Rd's units at 21.1 um the extracted cell read t_ring 289.1,
  313.2, 357.0 and 264.8 ns at tt, ss_cold, ss_hot and ff_hot (`signoff sim ... tr_switch --corner
  X`, first layout), against 279.5, 300.8, 343.2 and 256.6 ns on the schematic: ss_hot over the
  window's 350 ns. The extraction names the units sky130_fd_pr__res_high_po_0p35, but the
  schematic with that model reads the same 279.5 ns at tt, so the model is not the cause. The next
  layout (narrow strips on the detectors' drains) read 287.7 ns at tt; its tt deck, rerun in
  ngspice without the extraction's wiring capacitors, read 280.6 ns, and without those of one net
  at a time 3.0 ns less for d (30.1 fF), 4.2 ns less for db (4.8 fF, slewed by the detector's
  0.3 uA source) and 2.0 ns less for sh; the last 1.1 ns over the schematic is in the devices as
  extracted, whose junction areas and perimeters are larger than the schematic's. Cd first in the
  MIM row with its stripe over d's devices and the string's end unit under that stripe shortened
  d's track from 39 to 4 um and took d to 22 fF, but its part to vss fell only from 20.1 to
  18.8 fF, so most of it lies at Cd and its stripe; the ring read 286.7 and 353.3 ns at tt and
  ss_hot. Rd's units are now 20.6 um in the schematic and the layout (Rd 2.4% lower): the
  extracted cell reads 280.1, 302.9, 345.3 and 256.8 ns (`signoff run signoff/tr_switch.toml
  -j 2`, SIGNOFF PASS), the schematic 273.2, 293.9, 335.4 and 250.7 ns (`signoff sim ...
  --schematic`). The margins are 1.3% at ss_hot on the extracted cell and 0.3% at ff_hot on the
  schematic; mismatch was not simulated.

**Ring and gap timers on one ramp.** The switch is now 169.1 x 74.5 um. Mtr, the logic rows and
their channel stay as they were; the pmos row holds both comparators in its middle, under Cd: each
lvt pair as a dummy, two fingers of XM?3, XM?2, two fingers of XM?3 and a dummy (fingers w 4, l 1,
one orientation and pitch; the dummies' gates and strips on vdd), both pairs under one lvtn, the
rest of each comparator outward from its pair; each nmos mirror in one diffusion about its vss
strip, XMd1 between the two. Above the pmos row: Cd (four 20 x 20 um pfets in a well on d,
45.6 x 43.9 um) and the reservoir's MIM over Rd's ten 2.85 um units and the reservoir string.
Right of the rows: the 41 units of 41.2 um (Rb, Rs, Ru and Rp in series, one row, a dummy at each
end) in the top band, the 11 units of 15 um (Rt, one row, a dummy at each end) below them on the
same column pitch, and the pnp under p's column: its 3.4 um emitter, an n+ base ring in its n-well
under the pnp marker (82/44) and a p+ collector ring on the bottom p-tap, both rings on vss. vb
and vt leave the long row on met2 where Rt's row has no met2 of its own.

- **Off-grid stack.** The first GDS failed KLayout's x.1b on met2 to met4 and their vias (`signoff
  run --only drc,lvs`): d's via stack stood at the mean of d's pins, 65.976 um. It stands on a
  10 nm grid; then DRC (KLayout and Magic) was clean and LVS matched.
- **Ring time over the window.** With Rd's units at 39.0 um the first full run (`signoff run
  signoff/tr_switch.toml -j 3`) read t_ring 304.0, 350.8, 345.1 and 257.4 ns at tt, ss_cold,
  ss_hot and ff_hot: ss_cold over 350 ns; the schematic reads 295.5 ns at tt. The extraction
  carries 281 fF on d: 244 fF to vss, of which 240 fF is Cd's well over the substrate (Magic's
  0.12 fF/um2 on 1999 um2; the schematic has no such element), 30 fF to vdd in Cd's own gate bar
  and strips, and 11 fF of wiring (4 fF to vss, 7 fF to other nets). The tt deck rerun in ngspice
  with the 244 fF removed read 295.3 against 300.4 ns. Rd's units are now 38.5 um in the
  schematic and the table: 300.4 ns at tt (`signoff sim ... tr_switch --corner tt`), 291.9 ns on
  the schematic (`--schematic`).
- **Sign-off.** `signoff run signoff/tr_switch.toml -j 3`, SIGNOFF PASS: t_ring 300.4, 346.6,
  341.0 and 254.3 ns, t_gap 55.0, 61.5, 62.7 and 48.9 ns, ron 47.5, 56.1, 72.4 and 47.0 Ohm at tt,
  ss_cold, ss_hot and ff_hot. t_ring's margins are 1.0% at ss_cold and 1.7% at ff_hot; mismatch
  and the crossings were not run on this layout.
- **The strip.** The switch is 36.4 um wider than before and wider than lna_in, so in the strip
  (turned over) its in_lv bar stands right of its tx, por and hold pads. in_lv's run across the
  gap at 3 um went left over their met3 rises, and LVS of the strip found in_lv, por and hold one
  net (`signoff run signoff/rx_channel.toml`); it runs at 7 um, above por's run at 5.5 um. The
  vss rail's link to lna_in's, one rectangle between the two rails, became a 32 x 9 um met1 sheet;
  it is an L now, up the switch's rail and along the gap 0.6 um below lna_in. Then the strip's
  sign-off passed (width 191.28 um, height 365.5 um).

## Supply rejection

- **Where the ripple comes in.** The psrr bench (benches/psrr.sp: 1 V AC on the supply source
  behind its 0.5 Ohm, input and reference quiet) reads the supply pin's gain to the output at
  +2.7 dB at code 7 and -8.5 dB at code 0 at tt, which is 37.4 and 34.2 dB of rejection referred
  to the input (`signoff sim signoff/rousonic.toml psrr --corner tt`, extracted LNA core). Moving
  each block's supply in turn onto a quiet copy on the LNA core's schematic put the LNA's output at
  -18.5 dB from the supply, against -51 dB with only the TGC's or only the bias block's supply
  rippling, so the LNA is the way in, and the TGC then amplifies it. Inside the LNA no single
  device dominates: taking the n-wells of the feedback resistor, of Rin or of the output cascodes
  off the ripple took 1.7, 0.6 and 1.5 dB respectively. Taking the bias diodes or the folding
  sources alone off it made it worse, since their gates track the supply. The own rows
  `psrr_code7` and `psrr_code0` hold the rejection at 30 dB or more at every corner; no change to
  the circuit was made for it.

## Model

- **Noise read as zero.** `.noise` on the model read nothing while the noise source's node fed a
  `ddt` directly; e_n now passes through a resistive internal node (`cin`) first.
- **3 dB taken as a power ratio of 2.** The first fit placed the band's poles at a gain ratio of 2
  where 3.0 dB is 10^0.3, 0.24 to 0.3 % off; tests/test_model_fit.py caught it.
- **Edges against the peak.** The LNA peaks by about 0.4 dB near 25 MHz, so -3 dB points read
  against the peak put the model's f_low 9 % high; they are read against the gain at 7.58 MHz,
  which leaves f_low within 3 % at every corner.
- **Input admittance.** The LNA's input turns inductive above about 200 MHz, so the fit reads Cin
  from the admittance near 7.58 MHz only.

- **tanh clipping overstated THD.** With the tanh limiter's ends at the output's real range, the
  model compressed from small swings on: -35.5 dB THD at 0.4 Vpp at code 7, against -47.2 dB on
  transistors. The limiter is now x/(1 + x^(2n))^(1/(2n)) with its knee n fitted from the
  buffer's DC sweep (4.39 at tt), which leaves -86.9 dB there: the model clips like the buffer and
  has no distortion below clipping (doc/model.md).
- **Record step too coarse for the sharper knee.** At 0.5 ns the overdriven spectrum record read
  even harmonics up to -78.6 dBc, which were time-step error; at 0.125 ns they fall below
  -132 dBc.

## Sequencer flow

- **fire's input delay.** Counted from the registers' mean clock arrival, fire's input delay took
  on 0.6 ns of clock latency even with -ignore_clock_latency on its max delay. fire has no timing
  relation to clk, so it takes a plain `-clock clk` input delay and a 2 ns bound on its wire to the
  first synchroniser flop, with no hold check; its slack went from 0.79 to 1.38 ns at the slow
  corner (`make flow`).
- **Per-corner slack.** This OpenROAD's report_worst_slack has no -corner option; the flow's
  corner report (flow/tgc_seq/corner_report.tcl) reads each corner's worst slack through
  sta::find_scene and sta::worst_slack_scene.
- **The stock flow under a parallel make.** With `make signoff` running the configurations
  side by side (`make -j 2` over one target a configuration), the seq_flow bench failed in CI on a
  clean clone: the stock flow's make inherited the calling make's jobs and jobserver through
  MAKEFLAGS, ran its stages at once and stopped at "No rule to make target ... 2_1_floorplan.sdc".
  flow/run.sh now runs the flow's make with MAKEFLAGS cleared and one job, and the Makefile starts
  each `signoff run` without the calling make's flags.

## Datasheet

- **Blocks named in the cells file's order.** signoff writes a bench's cells.spice with the
  extracted cells first, in the order that the deck reaches them. With the TGC drawn too
  (`signoff sim signoff/rousonic.toml idd --corner tt` in a scratch copy holding the TGC's layout
  script and configuration of 2026-12-21), the file listed tgc before lna_core, and the generator's
  source mark read "extracted TGC and LNA core, other blocks schematic" while every other text names
  the LNA core first. Marks and sentences now name the blocks in signal order (input network, LNA
  core, TGC, buffer, bias); the tests give the cells file and the configuration in both orders.
- **A row on a layout figure.** `make datasheet` with the strip's run stopped at its width row:
  values.csv places a layout figure (rx_channel.width_um) at "the bounding box of rx_channel",
  with no corner, and the generator took every place for a corner. A row on CELL.area_um2,
  width_um or height_um is now read as one value of the layout; any other place, another netlist
  or a second value fails (tests/test_datasheet.py).

## Benches

- **tr_echo at code 7.** The first tr_echo deck set the code with alterparam but ran its first
  transient before a reset, so the transmit ran at code 7 and the quiet run at code 0, and the
  echoes read 12.5 and 14.5 dB apart. A reset now follows the alterparam (echo rows -0.13 and
  -0.03 dB at tt on the schematic switch).
- **Crossings without the switch.** benches/block/crossings.toml listed only the five earlier
  leaves, so the first `make crossings` on the T/R tree failed every channel bench for want of
  tr_switch; the switch is now among its extracted leaves.
- **Transmit benches' length.** As first written, tr_echo (two 4.4 us transients at 0.25 ns
  steps from a burst at 1 us) and tr_recovery took 160 to 185 s and about 100 s a corner, and the
  clean-clone CI run took 26.1 min against its 30 min aim. The burst now fires at 0.5 us (the
  benches start from a true operating point, so nothing waits for a start-up) and the steps are
  0.5 ns, which is 260 points a cycle at 7.58 MHz: tr_echo at tt took 84 s alone against 174 s in
  the CI run, with in_peak 69.6 against 73.1 mV and the echo ratios within 0.01 dB (hand run of
  the CI run's tt deck); tr_recovery at ss_cold reads 0.335 us as before (`signoff sim`). The next
  clean-clone CI run took 17.1 min.
- **Transient operating point.** When gmin and source stepping both fail, ngspice takes the
  point where a short transient leaves the circuit and goes on without an error, so a bench
  prints figures of a false point. It happened once, in the tgc_loop bench at one crossing (TGC,
  Floating Miller plates). Every post step now reads the deck's log before it measures, decks
  that print their own figures have a post step that does only that (benches/post/op_check.py),
  and the command benches check the logs of their own ngspice runs; a log that holds "Transient
  op started" fails its run (tests/test_operating_point.py, on that crossing's log). Rerun on the
  layout of that time, the tgc_loop bench failed at that crossing with that message.
- **Reference decoupling at power-up.** `tran ... uic` started the bench's 100 nF reference
  capacitor at 0 V, which charges through 50 Ohm in 5 us and made the reset look broken. The
  power-up benches give the reference its initial condition, since the board's reference is up
  before the channel's supply.
- **Tap switch read by its instance name.** The headroom bench took `ron_tap_ohm` from
  `@m.xdut.xtgc.xms0...[gds]`. The TGC's extraction renumbers that device and splits its four
  fingers, so the probe would void the headroom row at every corner once the TGC is drawn. The
  bench now finds the code-0 switch by its nets (t0 to inm, its gate on swb0 or on the name that a
  flattened extraction gives that net, x1_swb0 or xd0_y) and sums gds over its fingers; a missing
  switch, or a gate on any other net, fails the run. On cells/tgc.spice flattened by a throwaway
  script into 389 separately numbered fingers with drain and source swapped at random (not
  committed), the bench read 656.1 Ohm at tt and 1.62 V, as on the schematic, with swb0 under its
  own name and under xd0_y.
- **Per-device noise.** ngspice 45 keeps each device's contribution in the noise plot only when
  `noise` is given its points-per-summary argument. A MOS's vector is `onoise.m.PATH`, with its
  generators as `onoise.m.PATH.id`, `.1overf` and so on; a resistor's is `onoise_r.PATH`, with
  `_thermal` and `_1overf`. The noise_shares bench takes a vector whose name extends another's
  as one of its generators, and checks that the devices add up to `onoise_spectrum`.
- **THD step.** In the channel's thd bench, 0.25 ns and 0.05 ns steps gave the same figure to
  0.01 dB at tt and ss_hot, so the bench keeps 0.25 ns.
- **Reference current read by its instance name.** benches/startup.sp, benches/startup_slow.sp and
  benches/block/bias.sp read the reference current as `@m.xdut.xbias.xmo1...[id]`, which the bias
  block's extraction renumbers and splits into fingers. The block bench now puts a 0 V source
  between each of the bias block's sinks and the block it feeds, and the start-up benches include
  benches/lib/channel_metered.spice, rx_channel's blocks wired as the cell wires them with the same
  three sources, and read `i(v.xdut.vib_lna)`; tests/test_channel_metered.py holds that wiring to
  cells/rx_channel.spice, and a crossed net or a missing source fails it. At tt on the schematic
  blocks the start-up read 1.72855 us against 1.72848 us before (the fixture's wiring moved with
  it), and the bias block bench 10.354 uA as before.
