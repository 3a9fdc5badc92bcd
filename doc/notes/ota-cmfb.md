# OTA common-mode feedback range and offset

## OTA2 feedback out of range

In the ota2 bench at tt (schematic) the x2 common mode sat at 0.812 V against vcm at 0.660 V.
OTA2 had just been given a tail bias line at half the current density, for tail headroom, and its
CMFB tails, still sized as in OTA1 (w=8u), then ran at 5 uA each. The CMFB pair steered its whole
tail and still could not pull the sinks up to the current of the output devices. The CMFB tails
are now w=16u, 10 uA each at the lower density, and x2 settles within 10 mV of vcm.

## Static offset

With the range restored, both OTAs still settled about 27 mV away from vcm (ota1 bench at tt,
x1 at 0.634 V, schematic). Two ratio errors fed it. The sink diode worked at about 0.4 V of drain
voltage while the sinks worked at 0.2 V, and the cross-coupled pair takes about 7 % of the load
current, which the output devices then no longer copy. A cascode on the sink diode now holds its
drain at the sink drain voltage, the finger counts of the output devices are matched to the sink
currents, and the CMFB degeneration was reduced from 5.2 kohm to 3.1 kohm.

| Corner | vcm | x1 | x2 |
|---|---|---|---|
| tt | 0.660 V | 0.655 V | 0.663 V |
| ss_cold | 0.594 V | 0.593 V | 0.600 V |
| ff_hot | 0.726 V | 0.716 V | 0.724 V |

Figures are from the ota1 bench, schematic.
