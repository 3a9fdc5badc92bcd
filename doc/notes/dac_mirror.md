# DAC reference mirror

The mirror takes iref (10 uA sunk from the outside source) through a series switch into a diode of
four units. A unit is a 1u/4u bottom finger under an 8u/1u top finger on the same gate, the same
self-cascode stack as every DAC sink. Twelve units copy the reference into a PMOS diode of 120
fingers (vpdac), and 80 of those fingers copy 20 uA back into an eight-unit diode (vndac), which
biases the main and compensation sinks. In power-down the switch opens and va and vndac are pulled
to VSS and vpdac to VDD.

## Series switch at ss_cold

The switch first was an NMOS of w=4u. Its source sits at va, about 0.5 V, so at 1.08 V and -40 C
its gate drive was below threshold once the body effect was counted. In a DC run of the mirror at
ss_cold with the dac bench's cascoded reference (schematic), the iref pin rose to 0.90 V and the
reference delivered 8.48 uA of its 9.18 uA. At w=20u the switch drops 31 mV at ss_cold and about
1 mV at tt and ff_hot.

## Power-up

With vndac taken straight from the iref diode, the DAC gates (several pF) were charged by 10 uA
and then settled with the diode's own time constant, near 150 ns. After power-down was released,
a compensation tap came within 10 % of its final current after 580 to 700 ns and within 1 % after
0.9 to 1.1 us (scratch power-up run of the mirror with four dac_cell and four cdac_cell instances,
schematic). The vndac diode is now fed by the 20 uA copy, which brings the same tap within 10 %
after 370 to 390 ns and within 1 % after 520 to 580 ns. The integrator resets are released 375 ns
after power-down falls, so the loop still starts with its DAC up to 10 % low.

The copy costs ratio accuracy where vpdac and vndac sit far apart. At vcm a main tap carries the
following share of its nominal 12.5 uA (DC run, schematic):

| Corner | vndac | vpdac | Tap current error |
|---|---|---|---|
| tt | 0.470 V | 0.687 V | +1.3 % |
| ss_cold | 0.515 V | 0.506 V | -0.4 % |
| ff_hot | 0.428 V | 0.882 V | +2.5 % |

The error scales the main and compensation DACs together.
