# DAC gate line filter

A first cut of the filtered gate line was built and simulated, and is not in the netlist yet,
because its power-up misses dac_reference_settling. In it the sinks took vndac from the diode node vnd through an rppd of 50 kohm (0.5u by 98u) into eight
cap_cmim of 41u by 41u (about 20 pF). A transmission gate across the rppd is closed while bypass is
high, so the line charges with the boosted current. The iref series switch was a transmission gate as
well. The sequencer gained an output, bypass, high in power-down and falling on edge 40 after pd
falls (33 cells, setup slack 3.07 ns and hold slack 0.12 ns in the flow), and the boost's timer was
emptied by pd at once.

## Gate leakage of a MOS line capacitor

A MOS capacitor was the first choice. An NMOS gate of 100 um2 at 0.62 V, source, drain and bulk at
VSS, gives 1.18 pF and leaks 1.2 nA at tt and 7.2 nA at ff_hot (operating point, model). 20 pF of
it would leak about 120 nA at ff_hot, so a 400 kohm filter resistance would drop about 50 mV, a
full-scale error of tens of percent. A PMOS gate leaks about half as much when biased, and 41 nA a
100 um2 at ff_hot in power-down with its gate clamped to VSS. The line capacitor is cap_cmim, which
does not leak.

The sinks' own gates leak through the filter resistance as well. With 408 kohm the line sat 2.1 mV
below vnd at ff_hot with the main taps alone on it (operating point, schematic), about 1 % of full
scale. The resistance was cut to 50 kohm, which puts the filter's corner near 160 kHz.

## Iref switch at ss_cold

With the 1u/10u bottom finger the input diode sits at 0.61 V at ss_cold. The NMOS series switch of
w=20u then passed only 7.2 uA of iref against a source with compliance to VDD - 0.2 V, and the full
scale fell by 29 % (operating point, schematic). A PMOS of the same size in parallel, gated by pd,
brings the drop to 30 mV.

## Failure at power-up

While bypass is closed the diode node sits about 14 mV above its final value at tt, so the DAC
current is 2 to 3 % high when bypass opens on edge 40. That error then decays with the filter's own
time constant and is still outside 1 % at the release, so the dacref bench (schematic, tt) printed
no settling figure. The most likely cause is that vpdac and the doubled copy into the vndac diode
had not settled after a boost rescaled, but not tuned, for the new ratios. The cascodes of the
PMOS diode and copy (design review, finding 24) were not built yet.

The leakage sets a conflict for the plan: the filter's noise corner wants about 400 kohm into 20 pF,
while the sinks' gate leakage allows about 50 kohm for 0.1 % of full scale at ff_hot.
