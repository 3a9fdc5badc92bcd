# Bias without its start-up device

The beta multiplier in the bias cell has two stable states, its operating point and zero current.
In power-down the clamps put it in the zero state (pgate at VDD, ngate at VSS), so when bias_en
rises nothing in the core moves by itself. The start-up branch breaks this: the weak PMOS xsu1
charges node kick, xsu4 pulls pgate down until the core conducts, and the sense device xsu2 then
holds kick at about 13 mV, which turns xsu4 off.

## Recorded run

The fault tests/faults/bias_no_startup.patch deletes xsu4. The project was copied without its
build folder, the patch applied with `patch -p1`, and the bias bench run in the copy with
`signoff sim signoff/essfir.toml bias --corner CORNER`. All figures are from the schematic.

| Corner | start_ns | iref_ua | idd_ua | start_zero_ns |
|---|---|---|---|---|
| tt | not printed | 0.00038 | 19.8 | 14.6 |
| ss_cold | not printed | 0.0000009 | 16.4 | 16.5 |
| ff_hot | 133.1 | 14.94 | 113.8 | 13.4 |

At tt and ss_cold the copy released from power-down stays at zero current, and the bench prints
no start_ns because the final probe current is below 1 uA, so row bias_startup fails. The supply
current that remains is the vcm divider alone. The copy that starts with every node at zero still
starts, because its PMOS gates begin at VSS.

At ff_hot the bias starts without xsu4 after 133 ns, because the leakage of the off core NMOS
xm2 discharges pgate once the clamp opens. In power-down, with its drain at VDD, xm2 leaks
0.19 uA at ff_hot, 5.1 nA at tt and 12 pA at ss_cold (DC operating points of the cell alone with
bias_en low, from the schematic). Only the fast and hot corner starts on leakage, and then slowly,
so the fault is caught at tt and ss_cold.

With xsu4 in place the same bench gives start_ns of 23.7 ns at tt, 30.0 ns at ss_cold and
18.4 ns at ff_hot.
