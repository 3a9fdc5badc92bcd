# Preamplifier tail headroom

The ota2 bench reads the headroom of the preamplifier's tail (vds above vdsat) with the summer
holding its inputs at vcm. With the tail on vbn it was 6.8 mV at ss_cold, under the 0.1 V that
the input-pair rule asks for. The tail's vdsat is set by the vbn current density.

| Attempt | Tail line | Headroom at ss_cold |
|---|---|---|
| 1 | vbn directly (w=8u l=1u for 40 uA) | 6.8 mV |
| 2 | local diode at an eighth of the vbn density | 61 mV |
| 3 | local diode at a sixteenth of the vbn density | 67 mV |

The third is kept. The rest is the input pair's VGS at ss_cold, because the pair is small
(w=8u l=0.35u) to hold the summing node's time constant near 0.2 ns. A wider pair or a higher
vcm would close the gap, and both move other budgets, so the row stays open.
