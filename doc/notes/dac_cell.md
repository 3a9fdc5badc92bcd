# Main DAC tap

A main tap is the subcircuit firdac_tap in netlist/firdac.sp, the drawn core's schematic. It sinks
12.5 uA through five sink units (firdac_unit, each its own self-cascode stack so that it keeps its
own mismatch) and a switch pair of 2u/0.13u, and two PMOS returns of 25 fingers of 1u/6u feed
6.25 uA to sp and sn. The drivers have a strong pull-up and a weak pull-down, so that both switches
are briefly on at each change and the tail always has a path. The four taps share sp and sn inside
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

| Corner (dac bench) | fs_err_pct | cm_err_pct | clkq_ps | settle_ps | crossover_skew_ps | weights 1 to 4 |
|---|---|---|---|---|---|---|
| tt, extracted core | 0.16 | 0.17 | 152 | 1100 | -31.5 | 0.989 each |
| ss_cold, extracted core | 1.67 | 0.21 | 236 | 1379 | -43.5 | 0.971 each |
| ff_hot, extracted core | 1.00 | 0.61 | 109 | 677 | -25.5 | 1.003 each |
| tt, schematic core | 0.09 | 0.22 | 130 | 704 | | 0.990 each |

The timing of tap 1 on the core in this tree (the first release's core with its switch drivers in
the flop subcircuit) comes from `signoff sim signoff/firdac.toml dac --samples 0` at each corner,
with `--schematic` added for the schematic core:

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
no longer allow. The row stays open until the cell is reworked.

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
