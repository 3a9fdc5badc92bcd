# Supply rising with pd low

The sequencer's flops are reset by pd alone in the first cut, so the port table asked for pd to
be held high while VDD and clk come up. The powerup bench (benches/powerup.sp) runs the other
case: the whole macro with pd held low, VDD ramped from 0 to its corner value in 20 ns, the clock
starting 6 ns after the ramp and +0.25 of full scale at the input.

## Failure

Without mismatch every flop of the schematic powers up at 0, because every node starts at
exactly zero. At tt and ss_cold bias_en then rose on the third clock edge and ready 48 cycles
later, as after a pd pulse. Eight fixed-seed mismatch samples at tt told another story, because
mismatch sets the state in which each flop comes up:

| Sample (tt, schematic) | ready at 20 ns | bias_en at 20 ns | ready rises |
|---|---|---|---|
| 1 | high | low | 15 ns |
| 2 | low | low | 534 ns |
| 3 | low | high | 50 ns |
| 4 | low | high | 370 ns |
| 5 | low | low | 511 ns |
| 6 | low | low | 245 ns |
| 7 | low | high | 487 ns |
| 8 | low | high | 105 ns |

In samples 1, 3 and 8 ready rose within 105 ns, long before the bias and the integrators had
settled, and in sample 6 after 245 ns. A flop that comes up with done set keeps ready high until
the next pd pulse.

## Fix

A power-on clear (netlist/poweron.sp) joins pd at the sequencer's asynchronous reset. A node
charged from VDD through a weak PMOS (w=0.15u l=8u) onto a 4 um2 gate starts low as the supply
rises, and three inverters turn it into por, which stays high until 36 to 37 ns after the start
of a 20 ns ramp at tt, ss_cold and ff_hot (prototype runs of the cell alone, schematic). That is
before the benches release pd at 50 ns, so wake is not moved. The cell has no static path and
leaks 0.2 nA at ss_cold, 2 nA at tt and 27 nA at ff_hot.

With the clear, the powerup bench gives ready at 409.3 ns and bias_en at 57.7 ns, a hold of
351.6 ns (45 cycles), in every one of the same eight samples at tt, and 409.6 ns, 57.9 ns and
351.6 ns at ss_cold (`signoff sim signoff/essfir.toml powerup --corner tt --samples 8`, and
`--corner ss_cold`, schematic). The rows power_up_pd_low and power_up_pd_low_mismatch hold the
hold to at least 350 ns.

## Limit of the clear

An RC clear needs the supply to rise faster than its node can follow. With ramps of 100 ns, 300 ns
and 1 us the cell's output peaks at about 1.1 V, 0.8 V and 0.6 V (prototype runs at tt and ss_cold),
so a supply that rises in a microsecond or more may leave the flops unreset. The port table
therefore still asks for pd high while VDD comes up, and the clear covers fast ramps and glitches
of that rule.
