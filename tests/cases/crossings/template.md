# Crossings

Run once at the crossings; this prose is kept.

## LNA (benches/block/lna.sp)

Fed through C0, by hand.

| crossing | f high (MHz) |
|---|---|
| **tt, 1.8 V** | 170 |

## Channel

| crossing | gain (dB) |
|---|---|
| **tt, 1.8 V** | 39.9 |

## Misses and changes

- A note by hand, kept.
