# StrongARM latch hysteresis

The comparator is a resistively loaded NMOS preamplifier followed by a StrongARM latch. The latch
resets both output nodes (o1, o2) high while ck is low and pulls one of them low when ck rises. A
set-reset latch of two NAND gates holds the decision through the reset phase.

## Failure

The first version drove the NAND gates from o1 and o2 directly. In the comp bench at tt, run by
hand on the schematic, the trip points on the up and down ramps were 20 mV apart (hyst_mv 19.97),
and the latch decided against 27 mV at its own input. The NAND gate that holds the present
decision loads its o node with a conducting stack, while the other gate sees a floating stack, so
the node that held the last decision fell more slowly and tended to lose again. With the
preamplifier at 12 kohm loads its gain was only 3.5, which brought the effect to the input almost
undivided.

## Fix

Each o node now drives a low-threshold inverter and a second inverter before the NAND gate, which
gives both nodes the same load in either state and ignores the common-mode dip of o1 and o2 early
in the evaluation. The NAND input from each o node sits at the bottom of its stack. The
preamplifier loads went to 20 kohm, which raised its gain to between 4 and 6.

| Run (comp bench, schematic) | offset_mv | hyst_mv | delay_ps |
|---|---|---|---|
| tt, before the fix, by hand | 0.26 | 19.97 | not measured |
| tt, after the fix | 0.08 | 0.61 | 441 |

The hysteresis left after the fix is within the 0.78 mV step of the ramp.
