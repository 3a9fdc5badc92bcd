# Bias of the OTA and comparator benches

The ota1, ota2 and comp benches biased their blocks from ideal 10 uA current sources into diodes
of the vbn and vbp densities, standing in for the bias block. The beta multiplier's current follows
1/(mu R^2), so it is not 10 uA at the extreme corners. In the crossing runs it gave 6.9 uA at ss,
1.08 V, -40 C with typical passives and 13.5 uA at ff, 1.08 V, 85 C, and about 6.1 uA at ss_cold.
The stand-in therefore overstated the OTAs' current, and their gain-bandwidth, wherever the part
is slow and cold.

## Fix

The benches now instantiate the bias block itself, enabled, and take vbn and vbp from it. Its vcm
output is left on its own node, and the benches keep their ideal vcm for the drivers and the CMFB
references.

| Figure (schematic, drawn core extracted where the bench holds it) | stand-in tt | ss_cold | ff_hot | bias block tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| OTA1 GBW (MHz, at least 250) | 289 | 330 | 270 | 305 | 187 | 405 |
| OTA1 phase margin (deg) | 73.7 | 74.9 | 71.7 | 73.3 | 77.5 | 69.0 |
| OTA2 GBW (MHz, at least 130) | | | | 194 | 118 | 272 |
| OTA2 phase margin (deg) | | | | 78.1 | 77.4 | 76.4 |
| Preamplifier tail headroom (mV) | 161 | 67 | 253 | 165 | 90 | 223 |

The phase margins hold at every corner. The gain-bandwidth budgets of both OTAs are missed at
ss_cold, and stay listed until the bias or the compensation is changed. The loop itself converts
at ss_cold with these OTAs (loop bench, dc_err 0.0156).

## Phase wrap

With the lower current at ss_cold the ota2 bench printed a phase margin of -282.6 deg, because
cph unwraps the loop phase from 1 kHz and started a whole turn away. Both OTA benches now fold the
margin into -180 to +180 deg, which gave 77.4 deg there.
