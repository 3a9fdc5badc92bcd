# OTA leakage in power-down

In power-down the bias block pulls vbn to VSS and vbp to VDD, so every tail, sink and bias line in
the OTAs stops. In the first cut the loads still copied the leakage of the off input pair, about
10 nA per side at tt, and the output devices multiplied it by their ratio to the loads (8 in
OTA1, 5.5 in OTA2). A 2 us transient of integ1 and integ2 with vbn at VSS, vbp and rst at VDD and
vcm and the inputs at VSS (tt, schematic, current averaged over the last 0.5 us) gave 178 nA for
integ1 and 120 nA for integ2, nearly a third of the 1 uA row for the whole macro.

## Fix

Each OTA now senses vbp with a small PMOS (xpdsense) against a 1 uA pull-down (xpdbleed). While vbp
is biased, node pdq sits within 20 mV of VDD. In power-down it falls to VSS and xpdhold pulls
the load gates (mid) to VDD, so that the loads and the output devices are off. In operation the
hold device leaks below 1 nA into mid and the bleed adds 1 uA per OTA.

| Corner | integ1 | integ2 |
|---|---|---|
| tt | 30 nA | 27 nA |
| ff_hot | 1.17 uA | 0.99 uA |

Figures are from the same transient with the fix, schematic. The ota benches give the same phase
margins to 0.1 degree with and without the hold devices.
