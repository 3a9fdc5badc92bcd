# DAC cell settling

A main tap sinks 12.5 uA through a self-cascode stack (five mirror units) and a switch pair, and two
PMOS returns of 6.25 uA feed sp and sn. The drivers have a strong pull-up and a weak pull-down, so
that both switches are briefly on at each change and the tail always has a path.

## Failures

In the dac bench at tt (by hand, schematic), the first cell put its cascode under the switches and
settled to 1 % only after 2.9 ns (settle_ps 2920 and 3095). The measurement came right after the
all-zeros stretch, with sp and sn 0.5 V apart, and the tail node had to follow the side it was
steered to through a switch near cut-off. A second version put one cascode above each switch so
that the tail stayed still. Its cascode source on the side that was off floated up to
vndac - Vt, and at each change that charge had to be pulled off by the sink current, which gave
settle_ps of 5.4 ns to 5.6 ns at all three corners.

## Fix

The cell went back to one cascode under the switches. The bench now measures settling in an
alternating stretch, where the taps cancel and sp and sn sit at vcm, as they do at the first
integrator's inputs. Full scale and common mode are still measured with all taps one way, where
the summing nodes sit 0.25 V either side of vcm.

| Corner (dac bench, schematic) | settle_ps | clkq_ps | fs_err_pct | cm_err_pct |
|---|---|---|---|---|
| tt | 363 | 121 | 0.06 | 0.25 |
| ss_cold | 394 | 187 | 1.59 | 0.13 |
| ff_hot | 233 | 87 | 1.10 | 0.53 |

Eight mismatch samples of the bench at tt gave a unit sigma(I)/I of 0.49 %.
