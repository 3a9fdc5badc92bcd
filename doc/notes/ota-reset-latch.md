# OTA latch with the inputs tied to the outputs

The first cut of ota1 took its common-mode feedback into the first-stage loads and biased the
output sinks from vbn at a fixed 300 uA per side. In the ota1 bench at tt (schematic), where
inductors tie each summing node to the opposite output for the operating point as the reset
switch does, the operating point settled with both outputs at 33 mV, the input pair off and
80 uA drawn from VDD by the whole bench.

## Cause

With its inputs tied to its outputs the OTA has a second common-mode loop, and at low common mode
that loop has positive gain. A low output pulls the inputs down, the tail leaves saturation and
the pair stops conducting. The first-stage nodes then rise to VDD, the PMOS output devices turn
off and the fixed sinks hold the outputs at VSS. The input resistors can lift the summing nodes by
at most vcm/R_in, about 60 uA, against 300 uA of sink current, so the state holds. Integ1 and
integ2 are in exactly this configuration during reset, and at wake-up vcm and the driver start
low, so a macro built this way could stay stuck after power-down.

## Fix

The common-mode feedback now drives the sinks, and nothing else pulls the outputs down. The
first-stage common mode comes from a resistor midpoint on the load gates, and the output devices
mirror the loads. With the pair off, the loads, the output devices and, through the CMFB, the
sinks all carry no current, and the resistive loads on x1 and x2 bring the outputs back to vcm.
The same bench now settles with x1 at 0.655 V at tt against vcm at 0.660 V, and both OTAs keep
at least 60 degrees of differential phase margin with their reset switches closed (ota1 and
ota2 benches with the reset gates driven on, at the three corners, schematic).
