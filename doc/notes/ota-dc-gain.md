# OTA DC gain

The first cut of the present ota1 (NMOS pair, PMOS loads, PMOS output devices over plain NMOS
sinks at l=0.5u) reached 41.9 dB of DC gain at tt in the ota1 bench (schematic), short of the
50 dB budget. The first stage gave 23.6 dB and the output stage 18.3 dB.

## Cause

The sg13_lv_nmos output conductance limits both stages. At 10 uA and tt, gm/gds is about 24 for
an NMOS at l=0.5u and 30 at l=1u, against about 70 for a PMOS at l=0.5u (single-device operating
points, schematic). In the first stage the pair's own conductance was three quarters of the total.
In the output stage a 300 uA sink at l=0.5u has about 4.5 kohm of output resistance (scaled from
the 10 uA point), in parallel with the 10.7 kohm of R_2 and R_f1.

## Fix

- An NMOS cascode on each sink (gate from its own 10 uA diode at w=1u l=3u, which leaves
  the sink, 0.16 to 0.24 V over the corners) removes the sink from the output resistance,
  +4.7 dB at tt.
- A small cross-coupled PMOS pair on the first-stage nodes cancels about half of the first-stage
  conductance, +5.1 dB at tt. The width is kept at half the value where the first stage approaches a
  latch at ss_cold, where gm/I is highest.
- The sink diode has its own cascode, so that the sinks copy it at the same drain voltage.

| Corner | ota1 gain_db | ota2 gain_db |
|---|---|---|
| tt | 53.8 | 43.9 |
| ss_cold | 56.9 | 46.9 |
| ff_hot | 51.8 | 41.0 |

Figures are from the ota1 and ota2 benches, schematic, at trim code 100.
