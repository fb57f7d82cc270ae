# Crossings

Each block's shortest bench, and the channel benches, were run once outside CI at the crossings
of the specification's ranges: supply 1.62 and 1.98 V at slow and cold, slow and hot, fast and
hot, and passives against transistors (ss with resistors and capacitors at their low corner, ff
with them at their high corner, at 0 and 85 C), besides the typical corner. The four locked
corners are in bold. Every figure is from the schematic (the LNA core's layout was not extracted
for this run) on the working tree of 2026-12-21, with the bias block's supply detector in place.

## Run

    make crossings CROSSINGS_OUT=build/blocks_work/crossings

that is `signoff sim benches/block/crossings.toml BENCHES --corner tt` and the same with
`--corner ss_cold,ss_hot,ff_hot,ss_cold_rc_low,ss_hot_rc_low,ff_cold_rc_high,ff_hot_rc_high
--at vdd=1.62,1.98`, two cores, on 2026-12-21. The headroom bench became a command bench while
the run went on and failed at the supply crossings, so it was run again the same day with
`signoff sim benches/block/crossings.toml headroom` and the same corners. The echo, idd and
offset benches were not run at the crossings. The ac bench also drew its ten mismatch samples at
each crossing; they are not tabulated.

The buffer's bias diode was changed after this run (design notes, ib_buf sink in triode). The
tables below are from the run before the change; the rerun of the changed cases is at the end.

Budgets are the architecture's block budgets, limits the specification's. A figure that misses
is marked.

## LNA (benches/block/lna.sp)

Fed through C0 = 5.72 pF with the motional branch open, biased by the bias block and loaded by
the TGC and the buffer. The gain is judged on the channel's rows.

| crossing | gain (dB) | f low (MHz) | f high (MHz) | noise (nV/rtHz) | margin (deg) | out. impedance (kOhm) |
|---|---|---|---|---|---|---|
| budget or limit |  | at most 0.5 | at least 45 | at most 6.5 | at least 60 |  |
| **tt, 1.8 V** | 20.19 | 0.232 | 169 | 4.95 | 68.3 | 2.97 |
| **ss 0 C, 1.62 V** | 19.42 | 0.137 | 144 | 5.01 | 66.7 | 3.23 |
| ss 0 C, 1.98 V | 19.51 | 0.102 | 159 | 4.86 | 66.0 | 3.08 |
| **ss 85 C, 1.62 V** | 19.40 | 0.160 | 140 | 6.00 | 68.2 | 3.27 |
| ss 85 C, 1.98 V | 19.53 | 0.136 | 154 | 5.87 | 67.1 | 3.13 |
| ff 85 C, 1.62 V | 20.73 | 0.363 | 179 | 5.23 | 71.4 | 2.77 |
| **ff 85 C, 1.98 V** | 20.93 | 0.344 | 197 | 5.14 | 69.8 | 2.70 |
| ss 0 C, RC low, 1.62 V | 20.73 | 0.175 | 182 | 4.33 | 68.3 | 2.80 |
| ss 0 C, RC low, 1.98 V | 20.87 | 0.131 | 205 | 4.20 | 67.1 | 2.65 |
| ss 85 C, RC low, 1.62 V | 20.61 | 0.203 | 167 | 5.19 | 70.3 | 2.95 |
| ss 85 C, RC low, 1.98 V | 20.88 | 0.175 | 191 | 5.06 | 67.7 | 2.72 |
| ff 0 C, RC high, 1.62 V | 19.48 | 0.295 | 145 | 5.07 | 69.2 | 3.22 |
| ff 0 C, RC high, 1.98 V | 19.57 | 0.269 | 155 | 4.95 | 68.8 | 3.12 |
| ff 85 C, RC high, 1.62 V | 19.44 | 0.282 | 142 | 6.04 | 70.1 | 3.22 |
| ff 85 C, RC high, 1.98 V | 19.56 | 0.265 | 153 | 5.94 | 69.3 | 3.13 |

## TGC (benches/block/tgc.sp)

Fed through a noiseless 2.8 kOhm, the LNA's closed-loop output impedance at 7.58 MHz, and loaded
by the buffer. Noise is referred to the TGC's input at code 7; divided by the LNA's gain of about
10 it is 0.8 to 1.2 nV/rtHz at the channel input, against the 2.0 nV/rtHz budget.

| crossing | code 0 (dB) | code 7 (dB) | least step (dB) | largest step (dB) | range (dB) | f high, least (MHz) | noise (nV/rtHz) |
|---|---|---|---|---|---|---|---|
| budget or limit |  |  | at least 1.6 | at most 2.4 | at least 13.5 | at least 30 |  |
| **tt, 1.8 V** | 5.64 | 19.89 | 1.937 | 2.098 | 14.25 | 45.2 | 9.54 |
| **ss 0 C, 1.62 V** | 5.44 | 19.80 | 1.950 | 2.112 | 14.35 | **29.8 miss** | 9.71 |
| ss 0 C, 1.98 V | 5.50 | 19.81 | 1.943 | 2.111 | 14.31 | 31.5 | 9.66 |
| **ss 85 C, 1.62 V** | 5.49 | 19.80 | 1.943 | 2.111 | 14.31 | 31.4 | 11.54 |
| ss 85 C, 1.98 V | 5.51 | 19.82 | 1.943 | 2.111 | 14.31 | 32.4 | 11.48 |
| ff 85 C, 1.62 V | 5.72 | 19.90 | 1.929 | 2.087 | 14.18 | 69.3 | 9.87 |
| **ff 85 C, 1.98 V** | 5.73 | 19.93 | 1.932 | 2.088 | 14.20 | 72.6 | 9.79 |
| ss 0 C, RC low, 1.62 V | 5.67 | 19.91 | 1.939 | 2.091 | 14.24 | 74.2 | 8.48 |
| ss 0 C, RC low, 1.98 V | 5.72 | 19.93 | 1.935 | 2.090 | 14.21 | 72.1 | 8.45 |
| ss 85 C, RC low, 1.62 V | 5.71 | 19.91 | 1.933 | 2.089 | 14.20 | 72.4 | 10.05 |
| ss 85 C, RC low, 1.98 V | 5.73 | 19.94 | 1.934 | 2.090 | 14.21 | 75.9 | 10.01 |
| ff 0 C, RC high, 1.62 V | 5.49 | 19.79 | 1.940 | 2.108 | 14.29 | 30.7 | 9.60 |
| ff 0 C, RC high, 1.98 V | 5.51 | 19.80 | 1.941 | 2.109 | 14.30 | 31.3 | 9.51 |
| ff 85 C, RC high, 1.62 V | 5.50 | 19.78 | 1.938 | 2.108 | 14.28 | 31.5 | 11.43 |
| ff 85 C, RC high, 1.98 V | 5.51 | 19.81 | 1.940 | 2.109 | 14.29 | 32.0 | 11.33 |

## Buffer (benches/block/buf.sp)

Fed through 230 Ohm, the TGC's output impedance at code 7, into the 2 pF ADC load.

| crossing | gain (dB) | output DC (V) | f high (MHz) | swing (Vpp) | THD (dB) |
|---|---|---|---|---|---|
| budget or limit | at least -0.5 |  | at least 150 |  | at most -52 |
| **tt, 1.8 V** | -0.190 | 0.439 | 455 | 0.399 | -61.0 |
| **ss 0 C, 1.62 V** | -0.194 | 0.412 | 378 | 0.399 | -60.9 |
| ss 0 C, 1.98 V | -0.188 | 0.414 | 383 | 0.399 | -60.8 |
| **ss 85 C, 1.62 V** | -0.199 | 0.443 | 380 | 0.399 | -59.8 |
| ss 85 C, 1.98 V | -0.193 | 0.446 | 385 | 0.399 | -59.6 |
| ff 85 C, 1.62 V | -0.200 | 0.467 | 564 | 0.399 | -59.3 |
| **ff 85 C, 1.98 V** | -0.194 | 0.470 | 570 | 0.399 | -59.0 |
| ss 0 C, RC low, 1.62 V | -0.197 | 0.389 | 558 | 0.399 | -56.2 |
| ss 0 C, RC low, 1.98 V | -0.192 | 0.392 | 566 | 0.399 | -56.1 |
| ss 85 C, RC low, 1.62 V | -0.208 | 0.415 | 563 | 0.399 | -54.3 |
| ss 85 C, RC low, 1.98 V | -0.202 | 0.417 | 571 | 0.399 | -54.2 |
| ff 0 C, RC high, 1.62 V | -0.193 | 0.462 | 375 | 0.399 | -64.5 |
| ff 0 C, RC high, 1.98 V | -0.186 | 0.465 | 379 | 0.399 | -64.5 |
| ff 85 C, RC high, 1.62 V | -0.197 | 0.494 | 380 | 0.399 | -64.3 |
| ff 85 C, RC high, 1.98 V | -0.191 | 0.497 | 384 | 0.399 | -64.0 |

## Bias (benches/block/bias.sp)

Loaded by the three blocks. The supply sensitivity is the change of each output current between
1.62 and 1.98 V over its value at the crossing's supply (ib_buf moves as ib_tgc). Start-up is
the reference current within 5% after a 1 us ramp; por release is its fall through vdd/2.

| crossing | ib_lna (uA) | ib_tgc (uA) | ib_buf (uA) | ib_lna over supply (%) | ib_tgc over supply (%) | own supply (uA) | start-up (us) | por release (us) |
|---|---|---|---|---|---|---|---|---|
| budget or limit |  |  |  |  |  | near 100 | at most 2 |  |
| **tt, 1.8 V** | 10.35 | 10.19 | 10.19 | 2.32 | 0.53 | 33.1 | 1.11 | 2.03 |
| **ss 0 C, 1.62 V** | 8.06 | 7.99 | 7.99 | 2.71 | 0.71 | 25.3 | 1.27 | 2.43 |
| ss 0 C, 1.98 V | 8.27 | 8.05 | 8.05 | 2.63 | 0.70 | 26.9 | 1.13 | 2.54 |
| **ss 85 C, 1.62 V** | 9.85 | 9.78 | 9.78 | 2.07 | 0.51 | 30.8 | 1.17 | 2.28 |
| ss 85 C, 1.98 V | 10.05 | 9.83 | 9.83 | 2.03 | 0.51 | 32.6 | 1.11 | 2.35 |
| ff 85 C, 1.62 V | 14.60 | 14.59 | 14.59 | 2.07 | 0.39 | 46.9 | 1.13 | 1.65 |
| **ff 85 C, 1.98 V** | 14.90 | 14.65 | 14.65 | 2.03 | 0.39 | 49.7 | 0.94 | 1.63 |
| ss 0 C, RC low, 1.62 V | 12.26 | 12.31 | 12.31 | 2.82 | 0.62 | 38.2 | 1.19 | 1.78 |
| ss 0 C, RC low, 1.98 V | 12.61 | 12.38 | 12.38 | 2.74 | 0.61 | 40.0 | 1.07 | 1.77 |
| ss 85 C, RC low, 1.62 V | 15.18 | 15.27 | 15.27 | 2.35 | 0.47 | 47.2 | 1.21 | 1.72 |
| ss 85 C, RC low, 1.98 V | 15.54 | 15.34 | 15.34 | 2.29 | 0.47 | 49.2 | 0.99 | 1.69 |
| ff 0 C, RC high, 1.62 V | 7.79 | 7.68 | 7.68 | 2.49 | 0.56 | 25.1 | 1.18 | 2.47 |
| ff 0 C, RC high, 1.98 V | 7.99 | 7.72 | 7.72 | 2.43 | 0.55 | 27.7 | 1.06 | 2.52 |
| ff 85 C, RC high, 1.62 V | 9.53 | 9.42 | 9.42 | 1.93 | 0.42 | 31.4 | 1.05 | 2.22 |
| ff 85 C, RC high, 1.98 V | 9.72 | 9.46 | 9.46 | 1.89 | 0.42 | 34.1 | 1.03 | 2.31 |

## Slow supply ramp (benches/startup_slow.sp)

The channel powered by a 100 us ramp; times count from the end of the ramp, so 0 means settled
when the ramp ends.

| crossing | por release supply (V) | reference (us) | LNA output (us) | settle_us |
|---|---|---|---|---|
| budget or limit | below 1.62 |  |  | at most 10 |
| **tt, 1.8 V** | 1.397 | 0.00 | 0.00 | 0.00 |
| **ss 0 C, 1.62 V** | 1.482 | 0.00 | 0.00 | 0.00 |
| ss 0 C, 1.98 V | 1.488 | 0.00 | 0.00 | 0.00 |
| **ss 85 C, 1.62 V** | 1.147 | 0.00 | 0.00 | 0.00 |
| ss 85 C, 1.98 V | 1.152 | 0.00 | 0.00 | 0.00 |
| ff 85 C, 1.62 V | 1.183 | 0.00 | 0.00 | 0.00 |
| **ff 85 C, 1.98 V** | 1.186 | 0.00 | 0.00 | 0.00 |
| ss 0 C, RC low, 1.62 V | 1.471 | 0.00 | 0.00 | 0.00 |
| ss 0 C, RC low, 1.98 V | 1.474 | 0.00 | 0.00 | 0.00 |
| ss 85 C, RC low, 1.62 V | 1.134 | 0.00 | 0.00 | 0.00 |
| ss 85 C, RC low, 1.98 V | 1.138 | 0.00 | 0.00 | 0.00 |
| ff 0 C, RC high, 1.62 V | 1.515 | 0.00 | 0.00 | 0.00 |
| ff 0 C, RC high, 1.98 V | 1.521 | 0.00 | 0.00 | 0.00 |
| ff 85 C, RC high, 1.62 V | 1.196 | 0.00 | 0.00 | 0.00 |
| ff 85 C, RC high, 1.98 V | 1.200 | 0.00 | 0.00 | 0.00 |

## Channel

| crossing | gain (dB) | least step | largest step | range | f low (MHz) | f high (MHz) | noise | THD (dB) | LNA margin | TGC margin | start-up (us) | headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| limit | 38 to 42 | at least 1.6 | at most 2.4 | at least 13.5 | at most 2 | at least 11 | at most 10 | at most -40 | at least 60 | at least 60 | at most 10 | at least 20 |
| **tt, 1.8 V** | 39.88 | 1.94 | 2.10 | 14.24 | 0.22 | 48.0 | 5.05 | -48.1 | 68.3 | 68.6 | 1.48 | 73.0 |
| **ss 0 C, 1.62 V** | 39.01 | 1.95 | 2.11 | 14.35 | 0.13 | 35.9 | 5.13 | -46.9 | 66.7 | 71.7 | 1.75 | 50.1 |
| ss 0 C, 1.98 V | 39.12 | 1.94 | 2.11 | 14.31 | 0.10 | 36.5 | 4.98 | -46.8 | 66.0 | 71.7 | 1.58 | 76.5 |
| **ss 85 C, 1.62 V** | 38.99 | 1.94 | 2.11 | 14.31 | 0.15 | 35.9 | 6.14 | -45.8 | 68.2 | 70.8 | 1.71 | 33.0 |
| ss 85 C, 1.98 V | 39.14 | 1.94 | 2.11 | 14.31 | 0.13 | 36.8 | 6.01 | -47.4 | 67.1 | 70.8 | 1.54 | 25.3 |
| ff 85 C, 1.62 V | 40.42 | 1.93 | 2.09 | 14.18 | 0.35 | 62.4 | 5.32 | -42.4 | 71.4 | 65.4 | 1.66 | 41.0 |
| **ff 85 C, 1.98 V** | 40.65 | 1.93 | 2.09 | 14.20 | 0.33 | 65.5 | 5.22 | -48.3 | 69.8 | 64.9 | 1.65 | 36.2 |
| ss 0 C, RC low, 1.62 V | 40.44 | 1.94 | 2.09 | 14.24 | 0.17 | 67.6 | 4.41 | -49.0 | 68.3 | 65.7 | 1.59 | 27.3 |
| ss 0 C, RC low, 1.98 V | 40.60 | 1.93 | 2.09 | 14.21 | 0.13 | 70.2 | 4.28 | -49.0 | 67.1 | 65.4 | 1.43 | 63.5 |
| ss 85 C, RC low, 1.62 V | 40.30 | 1.93 | 2.09 | 14.20 | 0.20 | 65.5 | 5.28 | -45.2 | 70.3 | 65.1 | 1.59 | **-15.1 miss** |
| ss 85 C, RC low, 1.98 V | 40.60 | 1.93 | 2.09 | 14.21 | 0.17 | 69.4 | 5.15 | -49.6 | 67.7 | 64.6 | 1.42 | **-66.6 miss** |
| ff 0 C, RC high, 1.62 V | 39.05 | 1.94 | 2.11 | 14.29 | 0.29 | 34.2 | 5.18 | -44.8 | 69.2 | 71.6 | 1.58 | 76.8 |
| ff 0 C, RC high, 1.98 V | 39.17 | 1.94 | 2.11 | 14.29 | 0.26 | 34.7 | 5.07 | -45.9 | 68.8 | 71.7 | 1.42 | 106.8 |
| ff 85 C, RC high, 1.62 V | 39.01 | 1.94 | 2.11 | 14.28 | 0.27 | 34.4 | 6.18 | -43.6 | 70.1 | 70.9 | 1.54 | 78.4 |
| ff 85 C, RC high, 1.98 V | 39.16 | 1.94 | 2.11 | 14.29 | 0.26 | 35.2 | 6.07 | -46.3 | 69.3 | 70.8 | 1.38 | 100.2 |

## Misses and changes

- Headroom at ss, 85 C, RC low: the LNA core's NMOS cascode XM9 is 15.1 mV into triode at 1.62 V
  and 66.6 mV at 1.98 V (XM8 8.3 mV at 1.98 V), with the reference at 15.3 uA. The bias
  block's ib_buf cascode XMOC3 was 11.7 mV into triode at 1.62 V; the buffer's bias diode is now
  lvt, and it keeps 446 mV. The LNA core's case is open.
- TGC -3 dB point at ss, 0 C, 1.62 V: 29.8 MHz at code 0 against the 30 MHz block budget. The
  channel's upper -3 dB point there is 35.9 MHz against the 11 MHz limit.
- THD at ff, 85 C, 1.62 V: -42.4 dB, met with 2.4 dB to the limit.
- The stretch noise row (6 nV/rtHz) is missed at ss and ff, 85 C, with the passives at their
  high corner: 6.14 to 6.18 nV/rtHz.
- The por release supply is 1.13 to 1.52 V; at ff, 0 C it is 0.10 V under the least supply.

## Rerun after the buffer change

After the buffer's bias diode became lvt, the buffer bench and the headroom bench were run again
on 2026-12-21 with `signoff sim benches/block/crossings.toml headroom buf --corner
ss_hot_rc_low,ss_cold_rc_low,ff_cold_rc_high --at vdd=1.62,1.98` and with `--corner
tt,ss_cold,ss_hot,ff_hot`, on the schematic. The TGC cell in the working tree had changed since
the run above, so channel figures of this rerun are not compared with it.

| crossing | buffer gain (dB) | output DC (V) | f high (MHz) | buffer THD (dB) | headroom (mV), least device | XMOC3 margin (mV) |
|---|---|---|---|---|---|---|
| budget or limit | at least -0.5 | | at least 150 | at most -52 | at least 20 | |
| **tt, 1.8 V** | -0.191 | 0.434 | 489 | -60.1 | 73.0, LNA XM4 | 823 |
| **ss 0 C, 1.62 V** | -0.194 | 0.409 | 395 | -60.4 | 50.1, LNA XM4 | 587 |
| **ss 85 C, 1.62 V** | -0.199 | 0.440 | 402 | -59.1 | 33.0, LNA XM9 | 602 |
| **ff 85 C, 1.98 V** | -0.196 | 0.463 | 622 | -57.8 | 36.2, LNA XM9 | 1016 |
| ss 0 C, RC low, 1.62 V | -0.197 | 0.387 | 575 | -55.8 | 35.2, LNA XM4 | 475 |
| ss 0 C, RC low, 1.98 V | -0.193 | 0.387 | 604 | -55.3 | 63.5, LNA XM4 | 831 |
| ss 85 C, RC low, 1.62 V | -0.209 | 0.412 | 584 | -53.7 | **-15.1 miss**, LNA XM9 | 446 |
| ss 85 C, RC low, 1.98 V | -0.205 | 0.412 | 606 | -53.2 | **-66.6 miss**, LNA XM9 | 800 |
| ff 0 C, RC high, 1.62 V | -0.192 | 0.458 | 405 | -64.4 | 76.8, LNA XM4 | 785 |
| ff 0 C, RC high, 1.98 V | -0.185 | 0.458 | 428 | -64.0 | 106.8, LNA XM4 | 1142 |

The remaining crossings were not run again after the change. A full `make crossings` takes
about 25 minutes on two cores.
