# TSPC flip-flop clock to output

Each tap register is a true single-phase clock flip-flop, the subcircuit firdac_flop in
netlist/firdac.sp, the drawn core's schematic. It takes the comparator decision on the falling edge
of ck. In power-down the clock buffer holds ck low, and two clamps driven by pd tie the only nodes
that could float (x low, y high), which leaves z driven low and q high.

## Failure

The first version used p-type stages clocked by ck directly, so that each stage evaluated on the
falling edge through series PMOS devices. In a testbench of the clock buffer and the flip-flop
chain at ss_cold (schematic, 1.08 V, -40 C), clock to q was 211 ps for a rising q and 314 ps for a
falling q, against the 250 ps budget. Widening the stacks gained less than 20 ps.

## Fix

The stages are now n-type and clocked by a local inverter (ckb), so that they evaluate on the
rising edge of ckb through NMOS stacks. With the x device next to y in the precharged stack, y
falling coupled x down from 1.08 V to 0.71 V and slowed its own discharge. The clock device now sits
next to y and the x device next to VSS.

| Version (ss_cold, schematic) | q rising | q falling |
|---|---|---|
| p-type stages | 211 ps | 314 ps |
| n-type stages, x device next to y | 177 ps | 271 ps |
| n-type stages, clock device next to y | 176 ps | 201 ps |

With the separate tap cells of the first cut, the dac bench at ss_cold reported clkq_ps = 186.5
(schematic). The drawn core's wiring adds to it (doc/notes/firdac-clock-to-q.md). The present dac
bench, which clocks firdac with its taps inside, gives clkq_ps of 152 at tt, 236 at ss_cold and
109 at ff_hot (extracted core).
