# Drawn core clock to output

The flip-flops of the drawn core sit in one row, each with its PMOS devices in one n-well section
and its NMOS devices in the next. Every terminal has its own Metal1 stub down to a channel of
Metal2 tracks under the row, one track a net, so that each internal node of a flip-flop runs about
16 um from one section to the other. q and qb go down to the tap row on Metal3.

## Failure

The first drawn core passed DRC and LVS, but its extracted netlist gave a clock to q1 of 260 ps at
ss_cold against the 250 ps budget, where the schematic gives 186.5 ps. The run used the dac
testbench of the first cut with firdac in place of the flip-flop chain and the four tap cells.
The falling q1 was the slower edge. q1 carried 52 fF of wiring, because its track ran to the
bitstream buffer at the far end of the row, and 7 fF of it was coupling to q1b, which switches
the other way and so counts twice. The tracks of ck and ckb, and of x and y, were neighbours as
well.

## Fix

The bitstream buffer was moved next to the first flip-flop. The q and qb lines drop to the tap row
right beside the flip-flop's output devices, and the tap row keeps gp and gn between them. The
static pd and pdb tracks now separate the internal tracks from the q lines, the local track order
keeps ck, ckb, x and y apart, and the track pitch went from 0.5 um to 0.7 um.

| Drawn core (dac testbench, ss_cold, extracted) | q1 wiring | clkq_ps |
|---|---|---|
| first cut | 52.2 fF | 260.3 |
| buffer beside the first flip-flop | 24.2 fF | 240.4 |
| q and qb apart, shield tracks, 0.7 um pitch | 23.5 fF | 224.4 |
| schematic, for reference | | 186.5 |

The remaining 38 ps over the schematic comes from the internal nodes, which carry 6 fF to 9 fF of
wiring each. A layout with the PMOS devices over the NMOS devices and shared gate columns would
shorten them further.
