# Crossover skew of the drawn core

In the drawn core each tap's gp is two stages after q (through qb) and gn one, with a strong
pull-up and a weak pull-down, so a tap turning towards sn crosses over later than one turning
towards sp. The dac bench measures it on tap 1 (crossover_skew_ps, q rising less q falling).

| Corner (dac bench, extracted core) | crossover_skew_ps |
|---|---|
| tt | -31.5 |
| ss_cold | -43.5 |
| ff_hot | -25.5 |

These come from `signoff sim signoff/firdac.toml dac --corner tt,ss_cold,ff_hot` on the netlists in
this tree. The own row dac_crossover asks at most 3 ps and is missed at every corner.

## Attempt 1: complementary flip-flops

Each tap register became a pair of TSPC flip-flops on one clock inverter, a true flop on q and a
complement flop on qb, each on its own chain from c and its inverse, so that one driver input rises
while the other falls in either direction. With it, the sink unit went to a 1u/10u bottom finger
under a 4u/1u top finger and the returns to 16 fingers a side. The layout script drew both flops
of a pair side by side in the flop row. The dac bench, with an ideal filtered gate line in place
of the mirror (a private copy of the bench), gave:

| Corner | crossover_skew_ps | settle_ps | clkq_ps |
|---|---|---|---|
| tt, schematic core | -0.2 | 305 | 126 |
| ss_cold, schematic core | -1.0 | 259 | 195 |
| ff_hot, schematic core | -0.1 | 210 | 91 |
| tt, extracted core | -14.6 | 1001 | 168 |
| ss_cold, extracted core | -27.5 | 1191 | 264 |
| ff_hot, extracted core | -16.9 | 611 | 120 |

The schematic skew fell under 1 ps, but the extracted skew only halved. Every internal node of the
complement flop carried more wiring capacitance than its twin (z 12.9 fF against 8.7 fF, y 11.5 fF
against 8.2 fF, n1 3.1 fF against 1.6 fF), because its tracks ran further along the channel.
Alternating the true and complement nets on the channel tracks (attempt 2) left 14.2 to 14.6 ps at
tt. The added flops also loaded ck and each q line, so clock to q at ss_cold rose from 236 ps to
264 ps, past the 250 ps row, and the core was not kept.

The next step is to draw the complement flop as the mirror image of the true flop about the shared
clock inverter, so that each pair of nodes has the same wiring, with the flop's output stage sized
up for the added q load.

## Sink unit

The unit's drain headroom limits how far its gm/I can fall. Single stacks at 2.5 uA against their
own diode voltage (hand-run DC sweep, schematic), current at 0.3 V of drain against its value at
the diode voltage:

| Bottom finger (top 8u/1u) | gm/I at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1u/4u | 7.8 /V | -0.7 % | -0.8 % | -2.1 % |
| 1u/10u | 5.2 /V | -3.0 % | -0.9 % | -11.7 % |
| 2u/5u | 9.6 /V | -0.7 % | -1.2 % | -0.7 % |

The 1u/10u finger gave a unit sigma of 0.84 % over 30 mismatch samples at tt (schematic core), but
needs about 0.4 V of drain, so the mirror's units and the returns must be set for it together.
