# Verilog-A model of rx_channel

model/rx_channel.va is the receive channel as a set of continuous-time equations. It keeps the
ports of `rx_channel` (in out vref code0 code1 code2 vdd vss), so it drops into any bench that
holds the transistor channel, and gives the gain against code and frequency, the input-referred
noise and the clipping of the output. Its parameters are fitted from block simulations at the
corner being judged, and the command bench `model` compares it with the transistor channel at
that corner. It serves the specification's use case 3 and the records that are too long for
transistors.

The model is compiled by OpenVAF into build/model/rx_channel.osdi (`make build`) and loaded by
ngspice 45 before the netlist is read:

    .include rx_channel_fit.spice
    Ndut in out vref code0 code1 code2 vdd 0 rx_channel_fit
    .control
    pre_osdi build/model/rx_channel.osdi
    ...

It runs in `.op`, `.ac`, `.noise` and `.tran`, and drives the 2 pF ADC load through its output
resistance. It uses `ddt` and internal nodes only, so it has no event, delay or transition.

## Equations

    i_in   = s c_in v_cin,   v_cin = v(in) - v(vref) + e_n
    v_lna  = -i_in / (s c_f) * (s/w_lna_low) / (1 + s/w_lna_low)
    v_band = v_lna / (1 + s/w_lna_high)
    v_tgc  = g_code(k) v_band / (1 + s/w_tgc)
    x      = g_buf v_tgc / v_sw
    v(out) = v_mid + v_sw x / (1 + x^(2 n_clip))^(1/(2 n_clip)),   through r_out

The input is the current into c_in, whose far plate is the LNA's virtual ground, held at vref
exactly. The sensor's C0 and c_in therefore divide the signal as they do on transistors, and
the LNA is a transimpedance 1/(s c_f) with the high-pass of its feedback resistor. The LNA
inverts, the TGC and the buffer do not, so the model inverts like the channel. r_in (12.5 MOhm,
drawn, not fitted) gives `in` its DC path to vref.

The output is a limiter of x, the buffer's small-signal output in units of v_sw. The limiter
x / (1 + x^(2 n_clip))^(1/(2 n_clip)) has slope 1 at x = 0 for every n_clip and tends to +/-1,
so the output tends to v_mid +/- v_sw. n_clip sets the knee: at x = 1 the limiter gives
2^(-1/(2 n_clip)), 0.707 with n_clip = 1, where it is x / sqrt(1 + x^2), and 0.924 with the tt
fit's 4.39. Below the knee it falls short of x by about x^(2 n_clip + 1) / (2 n_clip): with the
tt fit by 0.03% at half the swing, where a tanh of the same swing is 7.6% short, and by 1.5% at
0.8 of the swing, where the tanh is 17% short. The model writes x^(2 n_clip) as
pow(x * x, n_clip), which is smooth and even in x, so the limiter is odd and has no corner at
any n_clip of 1 or more.

The code pins are read through a smooth threshold at vdd/2, each bit being
0.5 (1 + tanh((v(code) - v(vdd)/2) / v_code_width)) with v_code_width = 50 mV, and g_code is
the weighted sum of the eight fitted gains. A pin 0.2 V from the threshold gives its bit to
within 0.1%.

The input-referred noise e_n has the density e_n^2 (1 + f_corner/f). It enters in series with
c_in, so `.noise` on the model referred to a source behind C0 reads that density. ngspice's
`.noise` reads nothing from a noise node that reaches a `ddt` directly, so e_n passes through
the internal node `cin` first. Like every ngspice device, the model is silent in a transient.

## Parameters and how they are fitted

benches/model/model.py runs four decks on the netlist of the corner (benches/model/lna.sp,
tgc.sp, buf.sp, channel.sp) and model/fit.py takes the parameters from their results. Each
block bench holds the block between the bias block and its next stage, as the block benches
of benches/block/ do. The values below are from the tt run of 2026-12-22 named under Agreement.

| parameter | meaning | taken from | tt |
|---|---|---|---|
| c_in | input capacitance into the virtual ground | LNA run through C0: the reactance the source sees at 7.58 MHz is C0 in series with c_in | 7.944 pF |
| c_f | feedback capacitance | LNA run: c_f makes C0 c_in/(C0 + c_in)/c_f times the band shape equal the LNA's gain at 7.58 MHz | 0.3120 pF |
| f_lna_low | high-pass corner of the feedback resistor | LNA run: corners of the band shape whose -3 dB points, against the gain at 7.58 MHz, are the LNA's | 0.237 MHz |
| f_lna_high | closed-loop pole of the LNA | as f_lna_low | 128.1 MHz |
| g_code0 to g_code7 | TGC gain at each code | TGC run, every code: the gain at 7.58 MHz times the pole's loss there | 1.884 to 10.08 |
| f_tgc | TGC pole | TGC run at code 7: the single pole with the TGC's -3 dB point, against its gain at 10 kHz | 35.7 MHz |
| g_buf | buffer gain | buffer run into 2 pF: the gain at 7.58 MHz times the output pole's loss there | 0.978 |
| r_out | output resistance | buffer run: the output pole r_out times 2 pF at the buffer's upper corner | 162 Ohm |
| v_mid | output level with no signal | buffer run: the output with the input at vref | 0.434 V |
| v_sw | clipping swing about v_mid | buffer run, input swept from 0 V to vdd: the distance from v_mid to the nearer end of the output's range | 0.434 V |
| n_clip | sharpness of the clipping knee | buffer run, the same sweep: least-squares fit of the limiter on the side whose end sets v_sw, held to 1 to 8 | 4.39 |
| e_n | white input-referred noise | channel `.noise` at code 7: through the density at 7.58 MHz | 4.14 nV/rtHz |
| f_corner | 1/f corner | channel `.noise`: least-squares fit of the density from 3.79 to 15.2 MHz, the echo's band | 0.54 MHz |

C0 is the bench's fixed 5.72 pF, read from the PMUT model's subcircuit, and does not follow the
MIM corner, while c_in and c_f do. The LNA's own run therefore goes through C0, as the ac bench
does, and the two observables of that run, gain and input reactance, separate c_in from c_f at
each corner. A c_in held at its tt value, with c_f taken from the same gain, would still meet
the gain at 7.58 MHz on this bench but would divide any other source wrongly: C0 c_in/(C0 + c_in)
with the tt c_in differs from the fitted one by 0.47 dB at ff_hot and 0.38 dB at ss_cold. The
reactance also holds the pin's wiring and the input switches' junctions, and leaves out the
virtual ground's resistance, which is in series.

The LNA peaks a few tenths of a dB near 25 MHz, which a two-pole band shape cannot follow. Its
-3 dB points are therefore read against its gain at 7.58 MHz rather than its peak, which puts the
model's lower corner within 3% of the transistor channel's at every corner.

Since the buffer's output reaches vss with its input at 0 V, v_sw equals v_mid, and the model
clips at 0 V and 2 v_mid. The buffer alone reaches 1.22 V with its input at vdd at tt (1.02 V at
ss_cold), so the model's upper limit is the lower one. The channel's own upper limit, set by the
TGC's output swing, was not measured.

n_clip comes from the same sweep (`clip_sharpness` in model/fit.py). With g_buf, v_mid and v_sw
held at their fitted values, it is the least-squares fit of v_mid + v_sw times the limiter of
x = g_buf (v_in - vref) / v_sw to the buffer's output, with n_clip bounded to 1 to 8, over each
side of the sweep whose end lies within 5% of v_sw from v_mid, out to |x| = 2. Here that is the
lower side alone, the input from vref down to 0.11 V at tt (the sweep reaches x = -2.25 at 0 V).
The upper side is left out: the follower's output runs on linearly past v_mid + v_sw, so it
holds no knee, and taken in out to |x| = 2 it would drive n_clip to its bound of 8 with 94 mV
rms error at tt. The fit fails, and with it the bench, when the sweep stops short of |x| = 1.5
on a fitted side, holds fewer than 20 points there, or leaves more than 5% of v_sw rms error. At
tt it reads n_clip = 4.39 with 0.89 mV rms error, 1.8 mV at most (at 0.42 V in, where the output
is 3 mV); at x = -1 the buffer gives -0.922 v_sw and the limiter -0.924 v_sw. A tanh with the
same v_mid and v_sw misses the same points by 41 mV rms. Over the sweep the follower's slope
also rises from 0.967 (0.75 to 0.80 V in) to 0.979 about vref and 0.981 near vdd, a curvature of
even order that the odd limiter does not hold.

The bench prints n_clip among its fitted parameters and the fit's rms error as clip_fit_rms_mv.

## Agreement with the transistor channel

The figure `model.gain_err_db` is |model - transistor| gain at 7.58 MHz, code 7, both on the
channel's bench (the same PMUT C0 source, supplies, reference, code pins and 2 pF ADC load), and
is held by the specification's model_gain row at 0.5 dB. The bench's own rows hold the model's
smallest and largest step and its range to the specification's limits.

Run: the model bench in `make signoff` of 2026-12-22 (`signoff run signoff/rousonic.toml`), on
the resized LNA core and the drawn TGC. The transistor figures come from the channel with the LNA
core and the TGC extracted from their layouts and the buffer and bias block on their schematics,
the model figures from the model with the parameters fitted at the same corner.

gain_err_db per corner:

| corner | model gain, code 7 (dB) | transistor gain, code 7 (dB) | gain_err_db |
|---|---|---|---|
| tt | 40.217 | 40.133 | 0.084 |
| ss_cold | 39.267 | 39.167 | 0.099 |
| ss_hot | 39.253 | 39.155 | 0.098 |
| ff_hot | 41.005 | 40.935 | 0.069 |

The model equals the product of the three block runs at 7.58 MHz, so its 0.07 to 0.10 dB above
the transistors is the difference between the assembled channel and its blocks as they are
driven and loaded on their benches.

Model figures per corner (source: model), with the transistor channel's passband and noise
beside them (source: extracted LNA core and TGC):

| figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gain at code 0, model (dB) | 25.65 | 24.44 | 24.46 | 26.60 |
| smallest step, model (dB) | 1.967 | 2.003 | 1.993 | 1.951 |
| largest step, model (dB) | 2.165 | 2.197 | 2.204 | 2.133 |
| range, model (dB) | 14.57 | 14.83 | 14.79 | 14.41 |
| lower -3 dB point at code 7, model (MHz) | 0.235 | 0.140 | 0.164 | 0.345 |
| lower -3 dB point, transistors (MHz) | 0.230 | 0.135 | 0.159 | 0.348 |
| upper -3 dB point at code 7, model (MHz) | 33.5 | 24.3 | 24.5 | 44.3 |
| upper -3 dB point, transistors (MHz) | 34.6 | 25.0 | 25.0 | 46.4 |
| input noise at 7.58 MHz, model `.noise` (nV/rtHz) | 4.558 | 4.587 | 5.466 | 4.752 |
| output clipping, model (V) | 0 to 0.869 | 0 to 0.818 | 0 to 0.879 | 0 to 0.926 |
| n_clip, fitted | 4.39 | 4.67 | 3.94 | 3.77 |
| rms error of the n_clip fit (mV) | 0.89 | 0.67 | 1.03 | 1.46 |
| c_in, c_f (pF) | 7.944, 0.3120 | 8.894, 0.3548 | 8.807, 0.3544 | 7.005, 0.2728 |
| f_tgc (MHz) | 35.7 | 25.4 | 25.6 | 48.2 |
| e_n (nV/rtHz), f_corner (MHz) | 4.14, 1.62 | 4.18, 1.56 | 5.09, 1.16 | 4.28, 1.76 |

The fit takes each code's gain at 7.58 MHz, so the model's steps and range follow the TGC's
block run. They lie within 0.01 dB of the transistor ac bench's figures in the Results section
of the channel's overview (1.97, 2.16 and 14.56 dB at tt, and the worst corners listed there).
The model's upper -3 dB point lies 2 to 5% below the transistor channel's, since the LNA's
peaking is left out. Each run also writes model_ac.txt in its run folder: the model's gain in
dB at every code (model_code0 to model_code7) and the transistor channel's at code 7
(channel_code7), from 10 kHz to 1 GHz.

## Planted fault fault_tgc

tests/faults/fault_tgc.patch moves the code-7 tap switch of the TGC one ladder unit up, 8.5 units
from vref instead of 7.5. By the ladder ratio that lowers code 7 by 1.09 dB and leaves a 0.97 dB
step from code 6. It was run from a copy of the tree with the patch applied and `make build`
done there, with the same two `signoff sim` commands, on 2026-12-21 (source: model fitted from
the patched blocks, transistor channel with the patched TGC). That was the model with tanh
clipping; the figures below are small-signal ones, which the limiter left unchanged at all four
corners, and the fault was not run again with it.

| corner | model gain, code 7 (dB) | step 6 to 7, model (dB) | model_step_min | model range (dB) | gain_err_db |
|---|---|---|---|---|---|
| tt | 39.206 | 1.045 | missed (limit 1.6) | 13.41 | 0.068 |
| ss_cold | 38.320 | 1.151 | missed | 13.72 | 0.083 |
| ss_hot | 38.312 | 1.126 | missed | 13.66 | 0.082 |
| ff_hot | 39.963 | 1.000 | missed | 13.26 | 0.055 |

On transistors code 7 falls by 1.01 dB at tt (40.148 to 39.138 dB) rather than the ladder's
1.09 dB, and the model follows within its usual 0.07 dB. The model's smallest-step row catches
the fault at every corner, and its range row at tt and ff_hot. The entry in
signoff/rousonic.toml names `spec:model_step_min`. In the faults check of `make signoff` of
2026-12-21, on the model with the limiter, the row caught it at all four corners: the model's
smallest step read 1.00 to 1.15 dB. Since the TGC is drawn, the patch moves the switch in
cells/tgc.spice and layout/tgc.py together and its [[fault]] remakes the GDS, so the channel
simulates the patched extraction; in the faults check of `make signoff` of 2026-12-22 the row
caught it at all four corners at 1.01 to 1.18 dB, and at 1.01 to 1.19 dB in the later run of
the same day on the TGC with its Miller plate ties.

## Records on the model

`make records` fits the model at tt (`signoff sim ... model --corner tt`) and runs
benches/model/records.py with that fit's card; doc/img/model_records.py then draws the two
pictures beside itself from the records' folder. The figures below are from
`make records RECORDS_OUT=build/clip_work/records` of 2026-12-21, on the model with the limiter
(n_clip = 4.39; source: model, tt parameters), and both pictures in doc/img/ are drawn from that
run. The tanh figures quoted for comparison are from `make records
RECORDS_OUT=build/model_work/records` of the same day, on the model with tanh clipping. Both
were run on the design before the LNA core was resized and the TGC drawn, and were not run again
on this design.

### Echoes across depth

Eight reflectors lie evenly from 1 to 5 mm of liquid at 1500 m/s, so their echoes return from
1.333 to 6.667 us (2d/c), 0.762 us apart. Each drives the PMUT model's motional branch with a
3-cycle 7.58 MHz burst whose amplitude falls 14 dB from the near to the far reflector as a
power of depth, close to 1/d. tgc_seq runs in Icarus through d_cosim, clocked at 40 MHz with n_step = 30, so it
steps every 0.75 us. Its fire pin rises 1.16 us after the transmit, which puts each code step
0.13 to 0.21 us ahead of its echo. Each amplitude is half the peak-to-peak over 0.5 us from the
echo's arrival, at the output and at an unloaded copy of the PMUT model.

| depth (mm) | round trip (us) | code | echo at the PMUT (mV) | output (mV) | gain (dB) | PMUT echo against the near one (dB) | output against the near one (dB) |
|---|---|---|---|---|---|---|---|
| 1.00 | 1.333 | 0 | 4.754 | 93.2 | 25.85 | 0.00 | 0.00 |
| 1.57 | 2.095 | 1 | 3.025 | 75.5 | 27.94 | -3.93 | -1.83 |
| 2.14 | 2.857 | 2 | 2.217 | 70.8 | 30.08 | -6.63 | -2.39 |
| 2.71 | 3.619 | 3 | 1.750 | 70.8 | 32.15 | -8.68 | -2.38 |
| 3.29 | 4.381 | 4 | 1.445 | 74.3 | 34.22 | -10.35 | -1.97 |
| 3.86 | 5.143 | 5 | 1.230 | 79.2 | 36.17 | -11.74 | -1.42 |
| 4.43 | 5.905 | 6 | 1.071 | 87.2 | 38.21 | -12.94 | -0.58 |
| 5.00 | 6.667 | 7 | 0.949 | 97.8 | 40.26 | -14.00 | 0.42 |

![Echoes from 1 to 5 mm through the model](img/model_echo_depth.png)

The 14 dB of spreading loss becomes a spread of 2.8 dB at the output (from -2.39 to +0.42 dB
against the near echo). The equal 2 dB steps at equal times compensate the far and near ends,
but spreading loss grows with the logarithm of depth, so the mid-depth echoes come out up to
2.4 dB low. A schedule with shorter steps near the start would flatten them, which `tgc_seq`
with one n_step cannot give. Each echo's gain lies 0.07 to 0.14 dB above the tanh model's,
which compressed these 70 to 98 mV echoes by that much; the limiter leaves them linear.

### Output spectrum at code 7

A 7.58 MHz sine through C0 at code 7, 1000 periods after 10 us of settling, sampled at 256
points a period and transformed without a window. The drive is set for 0.4 Vpp at the output by
the small-signal gain (1.949 mV), then 10 dB higher.

| drive | output (Vpp) | HD3 (dBc) | HD5 (dBc) | HD7 (dBc) | THD (dB) |
|---|---|---|---|---|---|
| 0.4 Vpp by the small-signal gain | 0.400 | -87.8 | -94.5 | -105.5 | -86.9 |
| 10 dB more | 0.865 | -17.6 | -39.7 | -37.2 | -17.6 |
| tanh model, 0.4 Vpp by the small-signal gain | 0.374 | -35.5 | -69.3 | -103.0 | -35.5 |
| tanh model, 10 dB more | 0.779 | -18.7 | -35.2 | -51.4 | -18.6 |

![Output spectrum at code 7 through the model](img/model_spectrum.png)

At 0.4 Vpp the output is 0.5 v_sw in amplitude (x = 0.46), well inside the knee, and the
limiter takes 0.0005 dB off the fundamental. Its harmonics there are those of the static
limiter driven by a sine of that amplitude (-87.76, -94.53 and -105.45 dBc from the equation)
to within 0.03 dB, so the record holds nothing but the knee. Driven 10 dB harder the output
runs into the knee and reaches 0.865 Vpp against the 0.869 V between its limits, and HD7
stands 2.5 dB above HD5. The limiter is odd, so the even harmonics
lie at the record's floor (below -130 dBc). Both records hold a bin 7.6 kHz beside the
fundamental at -105.6 dBc with skirts under it, the same at both drives, whose source was not
traced; every bin more than 0.5 MHz from a harmonic lies below -119 dBc.

The spectrum deck steps at 0.125 ns. A first `make records` into build/clip_work/records with
the 0.5 ns step the deck had before (its records since overwritten by the run above) read even
harmonics up to -78.6 dBc (HD4) in the overdriven record, time-step error at the sharper knee,
and spurs near -98 dBc at 51.9 and 67.1 MHz in both, the 59.5 MHz beat of the 2 GHz step with
the 256-point-a-period resampling on either side of the fundamental. The overdriven record
rerun alone at 0.125 ns from the same card (build/clip_work/step) put the even harmonics below
-132 dBc and moved HD3 to HD7 and the THD by 0.04 dB at most and HD9 by 0.6 dB; the deck was
then changed to that step.

The model is not a distortion model below clipping. At 0.4 Vpp its THD is -86.9 dB, against
-47.2 dB on transistors at tt (thd bench, Results in the channel's overview): the tanh
overstated distortion by 12 dB, and the limiter understates it by 40 dB. The transistor
channel's distortion at that swing comes from stages that the model holds as linear: the LNA's
MOS feedback resistor, its main source at ff_hot and 1.62 V (doc/design-notes.md), the TGC, and
the buffer's own curvature, the slope change of even order seen in its sweep. The buffer alone
reads -60.1 dB THD at 0.4 Vpp at tt on its block bench (doc/crossings.md). None of these is
fitted, so the model's THD at a swing inside the knee says nothing about the channel's. Its
spectra show where the output clips, how sharply, and which harmonics clipping brings, for
records too long for transistors; the transistor channel's THD at 10 dB over 0.4 Vpp was not
run, so the overdriven figures have nothing on transistors to compare with.

## Limitations

- The output clips symmetrically about v_mid, with the knee fitted on the buffer's lower end.
  The transistor channel reaches further upwards, and its upper limit, set by the TGC's
  output swing, was not measured.
- Distortion below clipping is not modelled: the LNA's MOS feedback resistor, the TGC and the
  buffer's slope change are linear in the model, which has no even-order term at all. The
  model's THD inside the knee is tens of dB below the transistor channel's.
- Offsets and the DC step of a code change are not modelled, so the model's output sits at
  v_mid at every code, and its code steps make no glitch.
- The supply current and the supply and reference rejection are not modelled. The vdd pin only
  sets the code threshold.
- The noise is a `.noise` figure. In a transient the model is silent.
