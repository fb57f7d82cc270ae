# gm/ID tables

Run `python3 sizing/gmid.py` from the repository root (needs ngspice and numpy; `--pdk-root` or `$PDK_ROOT`, default /opt/pdk): it sweeps VGS in 25 mV steps at |VDS| = 0.9 V on a W = 5 um device of each 1.8 V kind, at L = 0.15 (0.35 for pfet_01v8_lvt), 0.5, 1, 2 and 4 um and at 0, 27 and 85 C on the tt models, keeping its decks and ngspice output under build/sizing/.
It writes one table per kind, `sizing/tables/KIND.csv`, with columns temp, l (um), vgs (V, negative for pfets), id_per_um (A per um of width), gm_id (1/V), gm_gds (intrinsic gain), ft_hz (gm / 2 pi cgg), vdsat, vth (magnitudes, V) and cgg_per_um (F/um).
To size a device, pick the row of your L and temperature at the gm/ID you want, then W = ID / id_per_um and read its VGS, gain and fT from the same row.
