# DAC gate line filter

The sinks take their gate from a line fed from the vndac diode node through 50 kohm of rppd into
30 pF of cap_cmim, bypassed by a switch from pd falling until the sequencer's gated-clock edge 256.
It came on the third cut; the first two missed dac_reference_settling, and each failure is kept
below with its cause and fix. The first cut: the sinks took vndac from the diode node vnd through an
rppd of 50 kohm (0.5u by 98u) into eight cap_cmim of 41u by 41u (about 20 pF). A transmission gate
across the rppd was closed while bypass was high, so the line charged with the boosted current. The
iref series switch was a transmission gate as well. The sequencer gained an output, bypass, falling
on edge 40 after pd falls, and the boost's timer was emptied by pd at once.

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

## Leakage read through the bench's node shunts

dacref's rshunt of 1e10, set once to get its transient past a stalled time step, read the leakage
drop as 0.12 % at tt and 0.22 % at ff_hot; with no shunt, or 1e12, the operating points give 0.025
and 0.157 %, about 0.6 and 5 nA. The shunts on the nodes around the line drew more than the sinks.
The bench keeps 1e12 and holds the time step to 0.5 ns instead, which got the tt transient past the
stall.

## Second cut (dacref, schematic mirror with the extracted core, tt, ss_cold and ff_hot)

The leakage figures of this section were read with rshunt at 1e10 and are high by the amount of
the section above.

The sequencer now has the bypass output: high from pd or the power-on clear, falling on gated-clock
edge 256 after pd falls (seq bench 0 failures; 40 cells, setup slack 3.09 ns and hold slack 0.12 ns
in the flow at tt). The mirror of the second cut differs from the first in these ways, each from a
failure seen in its dacref runs:

- The sinks' gate leakage is larger than finding 28 assumed: about 3 nA at tt and 10 nA at ff_hot
  (operating point with the core and compensation cells removed and put back). 80 kohm moved the
  full scale by 0.12 % at tt and 0.38 % at ff_hot; 50 kohm (0.5u by 98u) gives 0.12, 0.15 and
  0.22 % at tt, ss_cold and ff_hot, so the corner of 100 kHz needs 30 pF of mim (12 of 41u by 41u).
- The copy path has its own leg (16 units, 40 uA) into a self-cascoded PMOS diode (24u/3u bottom
  fingers under 40u/0.5u tops), and a 100 uA copy of it into a 40-unit vnd diode. The copy then
  follows the diode within 0.5 % from vpc down to 0.25 V of drain at every corner (finding 24). A
  cascode with its gate on vpdac left the bottom device in deep triode (86 mV across) and vpc
  settled with a 400 ns time constant; the self-cascode holds 0.12 to 0.18 V across it.
- The line's boost is four copies of the copy unit into four diode units, switched at their gates.
  Drain switches put the cascodes' channel charge on vpc when the boost ended, which kicked the line
  by about 6 %; a PMOS pass gate for the copy's gate was off at ss_cold, where vpc is 0.44 V, and
  the boosted line sat 8 % low.
- A 20u bypass switch is about 8 kohm at ss_cold, and the line lagged the diode by 10 mV while it
  charged; 60u brings that under 10 mV but moves the full scale by 0.15 % at tt and 0.30 % at
  ff_hot when it opens, against 0.1 %, with the slow turn-off and a 30u dummy on the line.

Its figures: dac_reference_settling 399, 415 and 341 ns at tt, ss_cold and ff_hot against 375 ns;
the pd-pulse case 400, 427 and 341 ns; the step at the opening 0.15, 0.0002 and 0.30 %. At tt the
line is inside 1 % at 375 ns and the boost's end then kicks it 2.3 % up; at ss_cold the line starts
to move only after vpc, at about 150 ns after pd falls, and is 5 % short at 375 ns. A 60u/0.5u
channel on vnd, emptied as the boost ends, stopped the transient at tt on a time step, so its
effect there was not read.

## Third cut, built

Three changes from the second cut's runs, then the bypass switch sized against the step row:

- The copy path's PMOS units made small (12u/1.5u under 40u/0.5u a 20 uA unit) and its leg back to
  8 units, so vpc settles with a time constant near 25 ns; the copy into the vnd diode raised to
  100 uA and the diode to 40 units, so the closed line settles with a time constant near 60 ns.
- vpc's and vpdac's boost legs and vpc's boost diodes switched at their gates: drain switches on
  the legs pulled va 8 mV down when the boost ended, and vpc followed.
- The line's boost shortened to about 290 ns, with a 60u channel on vnd that forms as the boost
  ends and takes back the NMOS boost diode's gate charge.

The bypass switch at 60u moved the full scale by -0.14 % at tt and -0.28 % at ff_hot when it
opened with a 30u dummy; the dummy's effect is 0.023 to 0.027 % a micrometre, and its zero lies at
30u at ss_cold and 41u at ff_hot, so no dummy fits all three with 60u. At 40u the switch keeps the
line within 10 mV of vnd at ss_cold and a 23.5u dummy puts the step at 0.008, 0.089 and 0.094 % at
tt, ss_cold and ff_hot (dacref, schematic mirror, extracted core), against 0.1 %.

With the copy path exact the dac bench read the full scale 0.4, 2.1 and 1.1 % low at tt, ss_cold
and ff_hot (extracted core; the old plain copy's 6 %/V had held it up by 1.3 and 2.5 % at tt and
ff_hot), so the copy is 1 % wide: 0.01, 1.84 and 1.65 %.

## Loop and dynamic-error benches past their time limits

The clean-clone run of this cut met every dacref row and wake and the dc rows at tt and ss_cold,
but the loop bench at ff_hot passed its 60 minutes and the dynamic-error bench at tt its 75. The
loop's CPU read 1665 s at tt and 1470 s at ss_cold there, against about 1077 s before the line.

Cause, measured afterwards with each run on a core of its own: the line costs little. The whole
1.6 us loop at tt took 1278 s of CPU with this mirror and 1201 s with the mirror before it (same
extracted core, run side by side); its first 300 ns, where the boosts run, took 23,110 Newton
iterations against 22,263. 150 periods of the dynamic-error record took 255 s against 227 s. The
time-outs came from the run's sharing of the machine: `make signoff` started both configurations
with all eight cores each, so sixteen runs shared eight cores for most of the hour and the longest
got about half a core (the loop at tt: 1665 s of CPU in 3409 s of wall time). Eight and sixteen
copies of a 100 ns loop slice side by side took 70.5 s and 74.5 s of CPU each, so the sharing
itself cost little CPU; it stretched the wall time of the long runs.

Fix: the Makefile runs essfir on six cores and firdac on four. The mismatch samples, which were
most of the run's CPU, got shorter decks of their own: comp.sp is the offset ramp alone (127 s at
tt, where ramp and delay took 190 s), with the delay at 1 mV overdrive in compdelay.sp at the
corners, and dacunit.sp is the dac bench's walking one alone, about 300 ns against 540 ns (141 s a
sample at tt against 229 to 261 s), for dac_tap_mismatch's 30 samples. comp and compdelay print
offset, hysteresis and delay unchanged to the last digit at the three corners; dacunit's
unit_dev_pct lies within 0.04 % of the dac bench's on three samples at tt, while its weights read
about 0.6 % low, its statics being less settled, and no row reads them.

The clean-clone run of `make test` on commit 3d07dad passed in 77 minutes: the loop took 1559,
1391 and 1589 s of CPU in 2009, 1688 and 2088 s of wall time at tt, ss_cold and ff_hot, and the
line's rows and those it bears on held at every corner (dac_reference_settling 280, 343 and 281 ns;
dac_reference_pulse 278, 334 and 281 ns; dac_reference_step 0.008, 0.089 and 0.094 %;
dac_line_leakage 0.026, 0.009 and 0.162 %; dac_full_scale 0.01, 1.84 and 1.65 %; wake 531, 523
and 523 ns; dc_err 0, 0 and 0.016; pd_current 0.18 uA). essfir's planted faults, which run after
its rows, took the last 13 minutes, most of it the second integrator's fault, whose model bench
runs the three corners one after another.
