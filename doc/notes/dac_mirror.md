# DAC reference mirror

The mirror takes iref (10 uA sunk from the outside source) through a series switch into a diode of
four units. A unit is a 1u/4u bottom finger under an 8u/1u top finger on the same gate, the same
self-cascode stack as every DAC sink. Twelve units copy the reference into a PMOS diode of 120
fingers (vpdac), and 80 of those fingers copy 20 uA back into an eight-unit diode (vndac), which
biases the main and compensation sinks. In power-down the switch opens and va and vndac are pulled
to VSS and vpdac to VDD.

For about 130 ns after pd falls a boost adds five times the leg, the PMOS diode, the copy and the
vndac diode in parallel, so that both gate lines slew and settle with six times the current. Once
the boost ends, and in power-down, its devices draw only leakage.

## Power-up

vpdac carries about 21 pF of gates (the returns of the main taps and compensation cells, the diode
and the copy), against 30 uA of diode current. It must slew 0.5 V down from VDD and then settles
with a time constant near 70 ns (tt, from a small step injected into vpdac in the dacref bench).
vndac only starts to charge once vpdac is below VDD - |Vtp|, and 1 mV on vpdac is 1 % of the copy
current, so the DAC current waited on vpdac.

The timer is an rppd of 72 um by 0.5 um into a 400 um2 PMOS gate, started by pdb. A NOR of pd and
the timer node, sharpened by two inverters, gives boost and boostb. The boost pairs are built so
that the final value does not depend on them:

| Pair | Devices | Switch |
|---|---|---|
| leg and vndac diode | NMOS 12.6u/1u and 8.9u/1u on va and vndac | NMOS in the drain |
| PMOS diode and copy | PMOS 200u/2u and 133u/2u on vpdac | PMOS in the source |

Each pair is one device type at one gate voltage in the 3:2 ratio of the copy to the diode, so that
vndac stays on va during the boost whatever the short devices do at a corner. The leg width sets
where vpdac sits during the boost. When the PMOS source switches open, the charge on their sources
kicks vpdac down by 7 to 10 mV, and the leg width was chosen so that vpdac lands within 2 mV of its
final value after that kick (scratch runs of the dacref bench at tt and ss_cold, schematic core).
The copy's source charge kicks vndac up by about 20 % of the DAC current at the end of the boost,
which then fades with the vndac time constant of 25 to 35 ns.

Note that the kit's PSP model limits the width of one finger: a single 120 um finger carries about
a tenth of the current of 24 fingers of 5 um. Every wide device here is split into fingers of 5 um
or less.

| Corner (dacref bench) | DAC current within 10 % | within 1 % | common mode within 1 % of I_D |
|---|---|---|---|
| tt | 183 ns | 255 ns | 264 ns |
| ss_cold | 173 ns | 213 ns | 229 ns |
| ff_hot | 179 ns | 276 ns | 317 ns |

The figures are from the dacref bench with the schematic mirror and compensation cells, the
extracted core and the clock held low. They time pd falling to the main and compensation DAC
currents (or the common-mode current of the main DAC) within the band for good. The integrator
resets are released 375 ns after pd falls.

## Earlier versions

With vndac taken straight from the iref diode, the DAC gates were charged by 10 uA and then
settled with the diode's own time constant, near 150 ns. A compensation tap came within 1 % only
after 0.9 to 1.1 us (scratch power-up run, schematic). The 20 uA copy into the vndac diode brought
the DAC current within 10 % after 372 to 385 ns and within 1 % after 542 to 555 ns (dacref bench
with the clock running at all three corners, schematic core and mirror), so the loop started with
its DAC up to 10 % low.

Three boost arrangements failed before the present one (scratch runs of the dacref bench,
schematic core):
- Three times the current with one 120 um finger for the boost diode. The clipped finger carried
  under a third of its share, vpdac was pulled to 0.55 V and the returns took 1.3 times I_D, which
  lifted sp and sn and starved the sinks. The DAC current was within 1 % only after 620 ns.
- Boost gates switched between the gate lines and the rails. Where a switch and its pull-up
  overlapped, vpdac jumped 14 mV at the end of the boost, and at ss_cold the switch resistance
  against 7 pF of boost gates made the boosted loop ring. Settling took 444 to 446 ns.
- An NMOS drain switch on the boost copy. It removed the vndac kick, but at 1.08 V and -40 C the
  switch dropped so much that vndac sat 18 mV low during the boost, and vpdac was left 10 to 14 mV
  high after it without the kick of the copy's source. Settling took 433 to 441 ns.

## Series switch at ss_cold

The switch first was an NMOS of w=4u. Its source sits at va, about 0.5 V, so at 1.08 V and -40 C
its gate drive was below threshold once the body effect was counted. In a DC run of the mirror at
ss_cold with the dac bench's cascoded reference (schematic), the iref pin rose to 0.90 V and the
reference delivered 8.48 uA of its 9.18 uA. At w=20u the switch drops 31 mV at ss_cold and about
1 mV at tt and ff_hot.

## Accuracy

The copy costs ratio accuracy where vpdac and vndac sit far apart. At vcm a main tap carries the
following share of its nominal 12.5 uA (DC run, schematic):

| Corner | vndac | vpdac | Tap current error |
|---|---|---|---|
| tt | 0.470 V | 0.687 V | +1.3 % |
| ss_cold | 0.515 V | 0.506 V | -0.4 % |
| ff_hot | 0.428 V | 0.882 V | +2.5 % |

The error scales the main and compensation DACs together. With the drawn core the dac bench gives
a full scale of -1.6 % at ss_cold, +0.9 % at tt and +2.8 % at ff_hot (extracted core), so ff_hot
misses the 2 % row. The boost devices are off in steady state and leave this unchanged (2.78 %
at ff_hot with the mirror before the boost, 2.77 % after). Matching the copy's drain voltage to
the diode's is the open repair.
