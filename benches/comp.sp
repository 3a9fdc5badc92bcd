comparator offset and hysteresis from the summer's source impedance
.include netlist/comparator.sp
* the ramp alone: the mismatch samples of the offset row need nothing more, and the delay at
* 1 mV overdrive, a 10 ps step for 100 ns, is compdelay.sp's at the corners
.include benches/comp_ramp.inc
.end
