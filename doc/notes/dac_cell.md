# Main DAC tap

A main tap is the subcircuit firdac_tap in netlist/firdac.sp, the drawn core's schematic. It sinks
12.5 uA through five sink units (firdac_unit, each its own self-cascode stack so that it keeps its
own mismatch) and a switch pair of 2u/0.13u, and two PMOS returns of 25 fingers of 1u/6u feed
6.25 uA to sp and sn. Both switch gates come from one clocked stage of the tap register
(firdac_flop), whose falling ck edge pulls the rising gate up through a 4u pair and the falling one
down through a weak clocked pull-down and a cross pair, so that both switches are briefly on at
each change and the tail always has a path. The four taps share sp and sn inside
the core.

## Testbench

The dac bench clocks firdac at 128 MHz with the schematic mirror and clock buffer. The reference is
exactly 0.1 V over an rppd of R_in with finite compliance to VDD. Each summing node is loaded by
R_in returned to vcm and 0.5 pF, and the core's current is read at its pins. From the alternating
stretch on, a bench switch holds sp and sn at vcm, as the first integrator does, because the core
puts about 0.4 pF on each pin and the summing nodes' motion would otherwise add microamperes of
displacement current.

| Figure | Stretch of the pattern |
|---|---|
| fs_err_pct, cm_err_pct | the last period of 12 ones and of 12 zeros, into R_in |
| clkq_ps | falling edges 36 and 37 of the alternating stretch |
| weight1 to weight4 | a walking one at the end, on a 30 ns clock |
| settle_ps | the walking one's first edge (tap 1 alone rising) and last edge (tap 4 alone falling) |
| unit_dev_pct | tap 1 against the mean of the four weights, scaled by sqrt(5) and sqrt(4/3) to one unit |
| crossover_ps, crossover_skew_ps | tap 1 turning to sp alone at edge 42 and to sn alone at edge 51 (a walking zero on the fast clock) |
| gp_rise_ps, gn_rise_ps, gate_skew_ps | tap 1's gp rising at edge 42 and its gn rising at edge 51 |
| deficit_sp_ps, deficit_sn_ps, charge_skew_ps | tap 1's charge in the first fast period after edges 42 and 51 |

The crossover instant is where the pin current passes half way between its levels before and
after the edge, timed from tap 1's own falling ck edge. crossover_skew_ps is the instant for q
rising less the instant for q falling, and crossover_ps its magnitude. The settling window of the
walking one's first edge ends 0.5 ns before the next rising ck edge, because the flops' precharge
moves the pin current by about 0.1 uA there.

gp_rise_ps and gn_rise_ps run from tap 1's own falling ck edge to its switch gate (xcore.gp1 at
edge 42, xcore.gn1 at edge 51) rising through half supply, and gate_skew_ps is gp_rise_ps less
gn_rise_ps. Each deficit is the fast period T less the integral over T, from the falling ck edge,
of (idiff - i_before)/(i_after - i_before). i_before is the differential pin current's mean from
1 ns to 0.2 ns before the edge, and i_after its mean from 1 ns to 2 ns after the period ends. An
ideal step gives its own instant, and a slow settling tail adds its area. charge_skew_ps is the
deficit towards sp less the one towards sn, so it has the sign of crossover_skew_ps and holds the
settling's asymmetry as well as the crossover's. No ck edge falls inside either period, because
edge 42 starts the slow clock and the run ends one period and 4 ns after edge 51.

The tails kick vndac by up to 5 mV at each change, which fades in 25 to 35 ns, so each weight is
read as the tap's share of the sinks on both sides in its own period, times the static full scale.

The first release's core, with two inverter stages from q to gp and one to gn:

| Corner (dac bench) | fs_err_pct | cm_err_pct | clkq_ps | settle_ps | crossover_skew_ps | weights 1 to 4 |
|---|---|---|---|---|---|---|
| tt, extracted core | 0.16 | 0.17 | 152 | 1100 | -31.5 | 0.989 each |
| ss_cold, extracted core | 1.67 | 0.21 | 236 | 1379 | -43.5 | 0.971 each |
| ff_hot, extracted core | 1.00 | 0.61 | 109 | 677 | -25.5 | 1.003 each |
| tt, schematic core | 0.09 | 0.22 | 130 | 704 | | 0.990 each |

The timing of tap 1 on the first release's core comes from `signoff sim signoff/firdac.toml dac
--samples 0` at each corner, with `--schematic` added for the schematic core:

| Corner (dac bench) | crossover_skew_ps | gp_rise_ps | gn_rise_ps | gate_skew_ps | deficit_sp_ps | deficit_sn_ps | charge_skew_ps |
|---|---|---|---|---|---|---|---|
| tt, extracted core | -31.5 | 277.8 | 194.6 | 83.2 | 270.2 | 391.7 | -121.5 |
| ss_cold, extracted core | -43.6 | 450.8 | 305.4 | 145.4 | 409.0 | 630.3 | -221.3 |
| ff_hot, extracted core | -25.5 | 193.1 | 138.7 | 54.4 | 208.4 | 282.9 | -74.5 |
| tt, schematic core | -29.6 | 206.2 | 158.6 | 47.6 | 268.3 | 310.9 | -42.6 |

On this core gate_skew_ps and crossover_skew_ps have opposite signs, so the rising edges alone do
not set the crossover. The charge skew is 2.9 to 5.1 times the crossover skew on the extracted
core and 1.4 times on the schematic, so most of the extracted asymmetry lies in the settling
rather than in the crossover instants.

The core in this tree, with both gates launched by one clocked stage and drawn as mirror images
about their clock entry, gives (same command, extracted core):

| Corner (dac bench) | fs_err_pct | cm_err_pct | clkq_ps | settle_ps | crossover_skew_ps | gp_rise_ps | gn_rise_ps | deficit_sp_ps | deficit_sn_ps | charge_skew_ps | weights 1 to 4 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.20 | 0.13 | 145 | 1046 | -5.5 | 85.8 | 86.2 | 191.6 | 221.6 | -30.0 | 0.988 to 0.989 |
| ss_cold | 1.71 | 0.24 | 225 | 1260 | -9.3 | 133.7 | 134.5 | 271.0 | 305.3 | -34.2 | 0.958, then 0.964 to 0.965 |
| ff_hot | 0.96 | 0.58 | 100 | 619 | -5.6 | 56.7 | 57.1 | 161.7 | 187.9 | -26.1 | 1.002 each |

The two gates now rise within 0.4 to 0.8 ps of each other, yet the crossover instants still differ
by 5.5 to 9.3 ps, with the charge deficit towards sn 26 to 34 ps larger. What remains lies after
the gates, in the settling of the tail and the pins, which turns more slowly towards sn. Tap 1
comes out 0.7 % light at ss_cold, and not at the other corners. The extracted netlist later traced
most of that difference to gn's jumper running one track nearer the tails than gp's; with VSS
shields about the jumpers the crossover instants differ by 1.5, 3.4 and 1.2 ps
(doc/notes/firdac-crossover.md, attempt 6).

## Reference and summing-node errors of the bench

The first version of this bench fed iref through the loop bench's PMOS copy of the system
reference, whose two devices sit at different drain voltages. It ran 1.8 % high at ff_hot and gave
a full scale of 2.77 %, over the 2 % row, where the exact reference gives 1.00 %. It also read the
weights with the summing nodes free, and tap 1 then came out 0.6 to 0.85 % below the others on the
extracted core. With the nodes held the four weights agree within 0.01 %.

## Settling

A single tap's step at the core's pins settles within 1 % of its size only after 0.7 ns on the
schematic core and 0.7 to 1.4 ns on the extracted core, against the 500 ps budget. The first cut
read 233 to 394 ps from tap 1's own ammeter through R_in, which the shared pins of the drawn core
no longer allow. Three reworks have been recorded, complementary flops with a narrower top finger
(doc/notes/firdac-crossover.md), a tap cascode and a switch pair at each unit (below), and none
reached the budget on the extracted core. The one-stage drive in this tree settles in 1046, 1260
and 619 ps at tt, ss_cold and ff_hot. An ideal filtered gate line brought the schematic core to
305 ps, so the filtered reference line, which removes the vndac kicks, is the next change.

## Failures

In the dac bench at tt (by hand, schematic), the first cell put its cascode under the switches and
settled to 1 % only after 2.9 ns (settle_ps 2920 and 3095). The measurement came right after the
all-zeros stretch, with sp and sn 0.5 V apart, and the tail node had to follow the side it was
steered to through a switch near cut-off. A second version put one cascode above each switch so
that the tail stayed still. Its cascode source on the side that was off floated up to
vndac - Vt, and at each change that charge had to be pulled off by the sink current, which gave
settle_ps of 5.4 ns to 5.6 ns at all three corners.

The cell went back to one cascode under the switches, and settling is measured in an alternating
stretch, where the taps cancel and sp and sn sit at vcm, as they do at the first integrator's
inputs. With a separate ammeter on each tap (first cut, schematic, dac bench) the figures were:

| Corner | settle_ps | clkq_ps | fs_err_pct | cm_err_pct |
|---|---|---|---|---|
| tt | 363 | 121 | 0.06 | 0.25 |
| ss_cold | 394 | 187 | 1.59 | 0.13 |
| ff_hot | 233 | 87 | 1.10 | 0.53 |

Eight mismatch samples of that bench at tt gave a unit sigma(I)/I of 0.49 %.

The first walking one ran on the 128 MHz clock and read the current through R_in. The 5 ns pole
of the summing nodes and the vndac kick gave weights of 0.70 to 1.04 at tt (extracted core), so
the bench now reads the core's pins and runs the walking one on a 30 ns clock.

## Tap cascode in place of the units' top fingers

Design review round 4, finding 34, allows one cascode a tap beside the switches if it replaces the
units' top fingers. This was drawn with five 2u/5u units under one 80u/1u cascode of 20 fingers,
and the mirror's units followed (2u/5u under 16u/1u a unit). DRC and LVS were clean. The dac
bench on the extracted core (`signoff sim signoff/firdac.toml dac --corner CORNER --samples 0`)
gave:

| Corner | settle_ps | fs_err_pct | cm_err_pct | clkq_ps |
|---|---|---|---|---|
| tt | 1204 | 0.22 | 0.05 | 152 |
| ss_cold | 1528 | 1.73 | 0.59 | 236 |
| ff_hot | 728 | 1.38 | 0.57 | 109 |

Settling was worse than with the tail across the array. The tail node is now mostly the cascode's
own drain, about 90 fF of diffusion and gate-drain overlap over 80 um of width, against 11 fF of
extracted wiring. It recovers through the switch at about 0.27 mS, so the time constant is near
330 ps, and the 36 mV dip at the crossing (tt) leaves more than 0.25 uA of recovery current for
3.7 time constants.

A narrower cascode settles on the schematic core. A short deck with the dac bench's sources and
one tap stepping alone at tt gave 295 ps for a 10u/2u cascode over 1.4u/7u units, 385 ps for
15u/1u and 775 ps for 80u/1u. On the units' own gate, however, such a cascode has too little W/L
over the bottom finger, and the sink's output resistance falls. A DC operating point of the mirror
and one tap (iref 10 uA, sp and sn at vcm) gives the tap current against its nominal value:

| Unit and cascode | ss_cold | tt | ff_hot |
|---|---|---|---|
| 1u/4u under 8u/1u a unit (present) | 0.996 | 1.013 | 1.026 |
| 2u/5u under 80u/1u a tap | 1.001 | 1.024 | 1.035 |
| 1.4u/7u under 10u/2u a tap | 0.983 | 1.022 | 1.047 |
| 1u/10u under 10u/2u a tap | 0.882 | 1.003 | 1.019 |

The third row is 1.3 % lower at ss_cold and 2.1 % higher at ff_hot than the present unit, where
dac_full_scale has 0.33 % of margin left at ss_cold. Longer
bottom fingers hold the spread but lift the mirror's input to 0.61 V at ss_cold, where its series
switch no longer conducts 10 uA, which is the last row's ss_cold figure.

The unit's mismatch was estimated with a DC Monte Carlo of four taps and the mirror's diode (80
samples, tt mismatch models, the statistic of unit_dev_pct). It gives 1.48 % for the present unit
(the bench measures 1.59 %), 1.03 % for 2u/5u under 80u/1u, 0.78 % for 1.4u/7u under 40u/1u and
0.75 % for 1.4u/7u under 10u/2u. A shared cascode adds its own mismatch to the whole tap, and the
lower gm/I of the longer bottom finger counts as much as its area.

The cascode was not kept. The next step was the review's other remedy, a switch pair at each unit, so
that each unit's tail is only its own drain and two small switch sources at 2.5 uA. That needs the
switch drivers grown for gate lines across the array, with clock to q checked at ss_cold. The 30
mismatch samples and the dacref and cdac benches were not run on the cascode version.

## Switch pair at each unit

Each sink unit was given its own steering pair of 0.5u/0.13u, so that a unit's tail is only its
own top finger's drain and two switch sources at 2.5 uA. The unit became a 1.4u/7u bottom finger
under a 4u/0.5u top finger (11.8 um2 on vndac). The gate pairs and the sp, sn pair run across the
array as neighbouring lines, and sp and sn leave under the array to the returns. DRC and LVS were
clean, and the planted fault (one unit's switch gates on the next tap's lines) fails LVS.

The short top finger loses output resistance. A DC operating point of the mirror and one tap
(iref 10 uA, sp held 0.25 V below vcm as in the bench's all-ones stretch) gives the tap current
against its nominal value:

| Unit | Vndac diode | ss_cold | tt | ff_hot |
|---|---|---|---|---|
| 1u/4u under 8u/1u, 2u tap switch (previous) | plain | 0.994 | 1.008 | 1.020 |
| 1.4u/7u under 4u/0.5u, whole mirror on the new unit | plain | 0.972 | 1.008 | 1.028 |
| 1.4u/7u under 4u/0.5u, input diode and leg on the old unit | plain | 0.974 | 1.001 | 1.018 |
| as above | under a replica switch | 0.989 | 1.003 | 1.019 |
| 1.4u/7u under 6u/0.5u, as above | under a replica switch | 0.992 | 1.005 | 1.019 |

The diode's units now sit under a 4u/0.13u replica of eight sink switches, so that their drains
sit near the sinks' tails, and the input diode and the leg keep the old unit because they copy
only each other. The dac bench on the schematic core at ss_cold
(`signoff sim signoff/firdac.toml dac --corner ss_cold --samples 0 --schematic`) gave a
fs_err_pct of 2.61 with a 5u/0.7u top finger and a plain diode, 2.04 with the replica and the
4u/0.5u top finger, and 1.64 for the previous cell, with settle_ps at 522, 464 and 618.

On the extracted core (`signoff sim signoff/firdac.toml dac --corner CORNER --samples 0`):

| Corner | Layout | settle_ps | crossover_ps | clkq_ps | fs_err_pct | cm_err_pct |
|---|---|---|---|---|---|---|
| tt | sp and sn lines among the gate pairs | 1638 | 44.8 | 183 | 0.68 | 0.34 |
| tt | sp and sn clear of the gate pairs | 1230 | 149.3 | 183 | 0.57 | 0.47 |
| ss_cold | sp and sn clear of the gate pairs | 1590 | 250.7 | 285 | 1.97 | 0.63 |

The gate lines now carry 33 to 46 fF of extracted wiring each (gp1 45 fF, gn1 46 fF, gp3 and gn3
33 fF), of which 17 to 25 fF is the coupling within the pair, against 20 to 35 fF planned. Because
gp and gn move in opposite directions, that coupling counts about twice, and the drive's weak
pull-downs take it far beyond the crossing window, so the crossover and the tap-1 weight fall
apart at ss_cold and clock to q reaches 285 ps there. In the first layout the sp and sn lines
shared the band with the gate pairs (up to 15 fF from a gate line to sp) and the channel put gn1
beside gp2, so tap 1's pair saw different neighbours. With sp and sn below the band and the
channel tracks shared by taps 1 and 3 and by 2 and 4, gp1 still sees 3.4 fF to sn (it is the pair
nearest to the sp, sn lines), which the falling gate edge turns into pin current.

The cell was not kept, and the core keeps one switch pair a tap with the tail across the array. The
fix is shorter and less coupled gate lines: the pairs spread wider in the rows (0.7 um apart now) or
shielded, a VSS line between the sp, sn pair and the gate band, and the drive grown for 45 to 70 fF
of effective load before settle_ps can be judged. ff_hot and the crossover on the drive's own tuned
sizes were not run on this cell. Its 30 mismatch samples at tt (`signoff sim signoff/firdac.toml dac
--corner tt --samples 30 -j 2`, extracted) gave a unit sigma of 0.77 %, under the 1 % row.

The mirror's and the compensation cell's benches at tt on the schematic
(`signoff sim signoff/essfir.toml dacref --corner tt` and `signoff sim signoff/essfir.toml cdac
--corner tt`), with the replica diode and the compensation sinks on 1.4u/7u bottom fingers under
2.4u/0.5u top fingers a finger, gave settle_ns 249.9 (at most 375) and weight_err_pct 2.22 (at
most 3, worst on tap 4) with cm_err_pct 0.85.
