# Design notes

Each entry is a design failure met while the first cut was built, with its cause and its fix.
Block figures come from block benches on the schematic at the corner named; channel figures come
from `make signoff` on the schematic unless a run is named.

## Headroom at ss_cold with the near echo at code 0

The headroom bench (`make sim-headroom CORNER=ss_cold`) drives the channel at code 0 with the near
echo, 0.22 Vpp at the LNA output, and records |VDS| - |VDSAT| of every stacked device over the last
cycles. Its least figure is an own row of the configuration (at least 20 mV at every corner).
Least margins at ss_cold (1.62 V, 0 C), schematic:

| block | device | role | margin (mV) |
|---|---|---|---|
| lna_core | XM1, XM2 | input pair, nfet_01v8_lvt | 933, 925 |
| lna_core | XM3 | tail | 226 |
| lna_core | XM4, XM5 | folding sources, pfet_01v8 | 64, 77 |
| lna_core | XM6, XM7 | PMOS cascodes, pfet_01v8_lvt | 175, 536 |
| lna_core | XM8, XM9 | NMOS cascodes | 365, 210 |
| lna_core | XM10, XM11 | mirror | 228, 225 |
| tgc | XMt | tail | 109 |
| tgc | XM1, XM2 | input pair, nfet_01v8_lvt | 327, 310 |
| tgc | XM4 | load, pfet_01v8_lvt | 575 |
| tgc | XM5, XM6 | second stage, source and sink | 250, 643 |
| buf | XMF, XMS | follower and sink | 958, 113 |
| bias | XMO1 | ib_lna sink | 206 |
| bias | XMOC2, XMOC3 | ib_tgc, ib_buf sink cascodes | 152, 134 |

The least margin over the four corners is 39 mV, at ff_hot (LNA NMOS cascode XM9).

## TGC tap switches

The tap switches are pfet_01v8_lvt, W/L 16/0.35 in four fingers, because a standard nfet with its
source at 1.0 V is nearly off at ss_cold. On-resistance of the selected switch at the operating
point (headroom bench, `ron_tap_ohm`): 679 Ohm at tt, 848 Ohm at ss_cold, 810 Ohm at ss_hot and
598 Ohm at ff_hot. With the 77 fF of the input pair's gate it puts a pole near 2 GHz. Its thermal
noise is 3.0 nV/rtHz at the TGC input at tt (block bench), about 0.3 nV/rtHz referred to the
channel input.

## LNA

- **Loop loss.** The folding sources at 0.28 V of VSD had a gm/gds of 30, so the OTA's DC gain and
  the closed-loop gain at 7.58 MHz fell short. The vcp diode was resized to hold them at 0.36 V,
  which raised the DC loop gain to 60 dB and cut the loss to 0.13 dB (block bench, tt).
- **Phase margin.** An L = 2 um mirror put a pole-zero doublet near 150 MHz and left 69.8 deg in
  the block bench. The mirror went to L = 1 um, W = 5 um, which gained about 7 deg.
- **Noise.** The first sizing gave 5.6 nV/rtHz: the pair current was low, and the tail mirror's
  noise reached the output through the tail and the cascode gates. The pair went to 0.27 mA a
  side, the cascode branches from 66 to 44 uA, the tail mirror's diode to 20 uA, and the vcp sink
  now copies the vcn diode. Result 5.0 nV/rtHz (block bench, tt).
- **Tail filter.** A MOS-resistor RC on the tail gate added 2.75 nV/rtHz at 1 MHz from its own
  thermal noise above its corner frequency. It was removed.
- **Reset at ss_cold.** A 1/0.35 input reset switch let `in` settle slowly, and the current
  through Cin moved the output by 65 mV after por fell. The input switch is now 4/0.35 (2.4 kOhm)
  and the core's reset switch 0.42/0.5 (44 kOhm, which keeps the loop near 70 deg in reset).
- **vref dragged at power-up.** With vdd still at 0 V, vref forward-biased the input switch's
  n-well into vdd and sagged 24 mV at ff_hot for about 5 us. That switch's n-well is tied to vref.
- **Cascode out of saturation at ss_hot.** The headroom bench showed the output PMOS cascode XM6
  8.7 mV into triode at the top of the near echo at ss_hot. The vcp diode went from W = 0.55 to
  0.75 um, which lifts vcp by about 60 mV; XM6 keeps 56 mV at ss_hot and the folding sources still
  keep 64 mV at ss_cold.
- **Gain off centre.** With Cf = 0.30 pF the channel read 40.85 dB at tt and 41.63 dB at ff_hot,
  0.37 dB from the limit. The MOS feedback resistor's channel capacitance adds about 0.2 dB over
  Cs/Cf, and the MIM low corner adds 0.69 dB while C0 stays fixed. Cf is now 0.33 pF, which puts
  the channel at 39.1 to 40.8 dB over the corners.
- **Open.** The MOS Rfb sets the LNA's own THD near -54 dB at 0.22 Vpp (a linear 2.1 MOhm gives
  -66 dB) and shifts the output DC by -11 mV under a continuous 0.22 Vpp signal (block bench, tt).

## TGC

- **DC gain.** The first second stage, a pfet common source at L = 0.5 um (gm/gds 22) loaded by the
  16 kOhm ladder, gave 56 dB open loop, and code 7 read 19.71 dB. At L = 1 um with the loads'
  current density (gm/gds 71) the open loop is 62 dB and code 7 reads 19.88 dB. Code 7's phase
  margin fell from 79 to 72 deg in the block bench.
- **Input-pair noise.** At 70 uA and gm/ID 16 the models give about 1.7 times the long-channel
  thermal noise, and the block read 10.1 nV/rtHz at its input. A 160 uA tail and a W = 33 um pair
  (gm 1.33 mS) bring it to 9.35; the Miller capacitors were scaled to hold beta.GBW near 30 MHz.
- **Nulling resistor.** With 2.9 pF of Miller capacitance at code 0 the zero lands near the
  crossover: 1.6 kOhm cost 0.37 dB at code 0 and widened the range to 14.42 dB, 0.4 kOhm left
  69.5 deg. 0.8 kOhm (about 2.4/gm2) gives losses of 0.16 and 0.12 dB at codes 0 and 7.
- **Open.** Block THD at ss_hot (-49.9 dB) and with the near echo at code 0 at ss_cold (-49.6 dB)
  sit just over the -50 dB block budget, set by the second harmonic. The channel figure at
  0.4 Vpp is -45.6 dB at its worst corner against the -40 dB limit.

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
- **Open.** por's timer starts as soon as the core conducts and there is no supply-level detector:
  on a 100 us supply ramp por falls while vdd is only 0.76 V at ss_cold (block bench). The
  specification's ramp is 1 us, where por falls after vdd is up.

## Benches

- **Reference decoupling at power-up.** `tran ... uic` started the bench's 100 nF reference
  capacitor at 0 V, which charges through 50 Ohm in 5 us and made the reset look broken. The
  power-up benches give the reference its initial condition, since the board's reference is up
  before the channel's supply.
- **Trapezoidal ringing.** In the bias block bench, trapezoidal integration rang in the diode-load
  currents and gave a false 5.5 us settle time at ss_cold; `method=gear` removed it there.
- **THD step.** In the TGC block bench a 0.25 ns step read -52.7 dB against -56.1 dB at 0.05 ns.
  In the channel's thd bench, 0.25 ns and 0.05 ns gave the same figure to 0.01 dB at tt and
  ss_hot, so the bench keeps 0.25 ns.
