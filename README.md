# essfir

essfir is a second-order, single-bit continuous-time delta-sigma modulator for the baseband of a
GNSS L1 receiver, built as a hard macro on IHP SG13G2. It is clocked at 128 MHz and converts a
2 MHz band (oversampling ratio 32) with a target of 55 dB SNDR. Feedback goes through a 4-tap FIR
DAC, which cuts clock-jitter sensitivity, and a 4-tap compensation DAC into the summer restores the
noise transfer function that the FIR delay would otherwise degrade. A 3-bit RC trim on the
integrating capacitors holds the loop's time constants over process and temperature. The macro
has a power-down pin and a defined wake-up.

```
                 R_g (B path, NTF zeros at about 1.15 MHz)
          +----------------------------------------------+
          v                                              |
inp/inn --R_in--+--[OTA1, C1 bank]-x1--+--R_2--[OTA2, C2 bank]-x2--+
                ^                      |                           |
                |                     R_f1                        R_f2
     main FIR DAC                      +-------------+-------------+
     (4 taps of I_D/4)                 summer -> [preamp -> StrongARM -> SR] -> c
                ^                                ^                              |
                |        compensation DAC (4 taps into the summer)              |
                +------- q1..q4 <- tap chain (falling edge) <-------------------+
                                        q1 -> dout
clk -> clkbuf (gated by pd) -> comparator (rising), chain (falling), sequencer
pd -> sequencer -> bias_en, rst_int, ready, bypass;  bias (beta multiplier) -> OTAs, comparator, vcm
iref -> DAC reference mirror (opened in power-down) -> RC-filtered sink gate line (bypassed to edge 256)
```

## Results

All figures below come from the clean-clone run of `make test` on commit 3d07dad (`signoff run` of
`signoff/essfir.toml` on six cores beside `signoff/firdac.toml` on four, 77 minutes on 8 cores in
all, with the dynamic-error bench), at the corners of
the specification: tt (1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and
ff_hot (ff, 1.32 V, 85 C, bcs). The drawn FIR DAC core (firdac) is simulated from its extracted
layout (Magic, capacitance only) in every bench that holds it: loop, pd, comp, compdelay, ota1,
dac, dacunit, dynerr, dacref, cdac, powerup, noise and model. Every other block is its schematic (hand-written SPICE with kit devices,
junction areas and estimated wire loads between blocks). The model's figures come from the
real-number model (`model/essfir_model.sv`, Verilator), whose bench takes every parameter from the
block decks it runs at the same corner, the drawn core extracted. The DAC reference mirror, with
its filtered sink gate line, is its schematic. The run before it (commit bf2a71b) had the same
circuit but ran past two benches' time limits, because both configurations took all eight cores
(`doc/notes/dac-line-filter.md`).

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| power | <= 3.2 mW at tt | 2.30 mW | | | core extracted | met |
| pd_current | <= 1 uA at tt | 0.181 uA | | | core extracted | met |
| wake | <= 1000 ns | 531 ns | 523 ns | 523 ns | core extracted | met |
| dc_typical | <= 0.02 at tt | 0 | | | core extracted | met |
| dc_corners | <= 0.03 | 0 | 0 | 0.016 | core extracted | met |
| swing_int1 | >= 150 mV | 401 mV | 309 mV | 487 mV | core extracted | met |
| swing_int2 | >= 150 mV | 453 mV | 394 mV | 522 mV | core extracted | met |
| pm_int1 | >= 55 deg | 73.5 | 77.2 | 69.5 | core extracted | met |
| pm_int2 | >= 55 deg | 78.1 | 77.4 | 76.4 | schematic | met |
| pm_cm_int1 | >= 55 deg | 90.1 | 93.3 | 82.7 | core extracted | met |
| pm_cm_int2 | >= 55 deg | 94.0 | 94.9 | 92.4 | schematic | met |
| bias_startup | <= 250 ns | 23.7 ns | 30.0 ns | 18.4 ns | schematic | met |
| comp_offset | sigma <= 8 mV at ss_cold | | 4.15 mV | | core extracted | met |
| dac_full_scale (firdac, into R_in returned to vcm) | <= 2 % | 0.01 % | 1.84 % | 1.65 % | extracted | met |
| sndr | >= 55 dB on the model | 58.2 dB | 57.7 dB | 58.0 dB | model, with tap 1's crossover skew | met |
| sndr_stretch | >= 62 dB, stretch | 58.2 dB | 57.7 dB | 58.0 dB | model | printed, not reached |
| x1pp_transistors | stretch | 507 mV | | | core extracted | printed |
| x1pp_model | stretch | 445 mV | | | model | printed |
| model_agreement_pct | <= 15 % at tt | 12.2 % | | | model, core extracted | met |
| seq_bench | 0 failures | 0 | | | RTL and gate netlist | met |
| seq_setup_slack | >= 0 ns | 3.09 ns | | | routed, slow and fast | met |
| seq_hold_slack | >= 0 ns | 0.122 ns | | | routed, slow and fast | met |
| seq_violations | 0 | 0 | | | routed | met |

The project's own rows hold the blocks to their budgets.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| noise_estimate | <= 85 uV | 112.6 | 112.7 | 111.3 | core extracted, .noise | missed |
| ota1_gbw | >= 250 MHz | 301 | 185 | 399 | core extracted | missed at ss_cold |
| ota1_gain | >= 50 dB | 57.0 | 62.9 | 54.3 | core extracted | met |
| ota1_gain_low_supply | >= 50 dB at ff_hot, 1.08 V | | | 50.0 | core extracted | met |
| ota2_gbw | >= 130 MHz | 194 | 118 | 272 | schematic | missed at ss_cold |
| ota2_gain | >= 40 dB | 50.4 | 53.1 | 48.4 | schematic | met |
| ota2_tail (vds - vdsat) | >= 100 mV | 230 | 141 | 308 | core extracted | met |
| preamp_tail (vds - vdsat) | >= 100 mV | 165 | 90 | 223 | schematic | missed at ss_cold |
| comp_delay at 1 mV | <= 1500 ps | 471 | 894 | 376 | core extracted | met |
| dac_common_mode (firdac) | <= 5 % | 0.30 | 0.38 | 0.85 | extracted | met |
| dac_clock_to_q (firdac) | <= 250 ps | 145 | 225 | 100 | extracted | met |
| dac_settling (firdac) | <= 500 ps | 996 | 1218 | 592 | extracted | missed |
| dac_crossover (firdac) | <= 3 ps | 1.6 | 3.4 | 1.2 | extracted | missed at ss_cold |
| dac_dynamic_error (firdac) | <= -68 dBc | -77.4 | -70.6 | -86.3 | extracted | met |
| dac_tap_mismatch (firdac) | unit sigma <= 1 % at tt | 1.62 % | | | extracted | missed |
| dac_reference_settling | <= 375 ns | 280 | 343 | 281 | core extracted | met |
| dac_reference_pulse | <= 375 ns | 278 | 334 | 281 | core extracted | met |
| dac_reference_step | <= 0.1 % | 0.008 | 0.089 | 0.094 | core extracted | met |
| dac_line_leakage | <= 0.25 % | 0.026 | 0.009 | 0.162 | core extracted | met |
| cdac_weights | <= 3 % | 0.83 | 1.34 | 2.42 | core extracted | met |
| cdac_common_mode | <= 5 % | 0.94 | 0.41 | 1.65 | core extracted | met |
| bias_startup_zero | <= 250 ns | 14.7 | 16.6 | 13.6 | schematic | met |
| power_up_pd_low | >= 350 ns | 351.6 | 351.6 | 351.6 | core extracted | met |
| power_up_pd_low_mismatch | >= 350 ns, 8 samples at tt | 351.6 to 351.6 | | | core extracted | met |

The loop bench picked trim codes 011, 000 and 111 at tt, ss_cold and ff_hot, and its transient
took 1559, 1391 and 1589 s of CPU beside the other runs (1278 s at tt run alone). The model
bench's block decks took 514, 516 and 466 s of wall time at tt, ss_cold and ff_hot, and its model
15 to 16 s. The transistors' first-integrator swing, 507 mV at tt, is read over the 128 cycles
after ready, which still hold the end of the wake-up: its peak lies 28 ns after ready, and each
later 100 ns of the window spans at most 456 mV, against the model's 445 mV; with the filtered
line the figure rose from 425 mV and model_agreement_pct from 4.6 to 12.2 %. The OTA and comparator benches take their bias from the bias
block, whose current falls to about 6 uA at ss_cold, which is why both OTA bandwidths miss their
budgets there. The drawn core passed the kit's DRC with no error and matched its schematic at
LVS. The planted faults (the OTA1 zero-nulling resistors left out, the bias start-up device
removed, a sink unit of the drawn core wired to the next tap, the second integrator's resistors
drawn with the B path's geometry, and the sequencer's synchronizer cut to one stage) were all
caught.

The noise estimate is .noise of integrator 1 with the clock stopped, which passes the DAC
reference mirror's noise in full, so it is an upper bound (`doc/notes/noise-estimate.md`); the
model adds all of it at its input. The model's longer records (SNDR against level, random tap
weights, clock jitter against an NRZ DAC) are in `doc/model-sweeps.md`, and the datasheet is
`doc/datasheet.rst`.

The model bench applies tap 1's crossover skew from the dac deck of its corner per transition
(-1.6, -3.4 and -1.2 ps at tt, ss_cold and ff_hot), so the sndr row carries the measured
crossover, but not the tails' slow settling. The dynamic-error bench, which drives the extracted
core and its mirror, the line's bypass open, with a recorded bitstream of the model, gave -77.4,
-70.6 and -86.3 dBc
(`doc/notes/dynamic-error.md`). The whole macro on transistors converting a sine at tt
now lies between 3 dB above and 8.4 dB under the model with the same figures, its second harmonic
at -65 to -78 dBc against -52 to -55 dBc before the switch drive was mended, on the core before
its gate jumpers were shielded (`doc/loop-spectrum.md`, `make spectrum`).

Rows not met or not built are listed with their reasons in `signoff/pending`, which CI prints.
The crossings of the specification's ranges are in `doc/notes/crossings.md`.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V, one supply for analog and logic |
| inp, inn | in | analog input, 1 V peak-to-peak differential full scale, common mode at vcm |
| vcm | out | input common mode for the driver, about 0.55 VDD, 15 kOhm source, low in power-down |
| clk | in | 128 MHz CMOS clock, 45 to 55 % duty |
| pd | in | power-down, active high, asynchronous |
| iref | in | DAC reference, 10 uA sunk by the macro from a source of finite compliance to VDD |
| rctrim[2:0] | in | RC trim code, static while converting |
| dout | out | bitstream, 1 for a positive input, changes after the falling edge of clk |
| ready | out | high once the integrator resets are released |

The load on vcm outside the macro must not exceed 2 pF, and the driver's common mode must follow
vcm with a time constant of 10 ns or less, so that the inputs settle before the resets are
released. pd should be held high while VDD and clk come up. A power-on clear resets the sequencer
when the supply rises within about 300 ns with pd low, but a slower supply can leave its flops in
any state.

## Power-down and wake-up

In power-down the clock buffer holds the internal clock low, the bias and its start-up are off,
the OTA tails and the vcm divider are open, the DAC reference is cut from iref by a series switch
and every dynamic node of the flip-flops is pulled to a rail. When pd falls the sequencer leaves
reset through a two-flop synchronizer, asserts bias_en after three cycles, holds the integrator
resets for 48 cycles (375 ns) and then releases them and raises ready. For about 130 ns after pd
falls the DAC reference mirror runs its gate lines at six times their current, so that the main
and compensation DAC currents are within 1 % of their final values 200 to 280 ns after pd falls,
before the release. The sequencer's reset is pd or the power-on clear, which holds it for about
36 ns after a fast supply ramp. The DC window of the rows is the 128 cycles from the first rising
clock edge after ready. A 128-cycle window that starts later can be further off: the one that
starts 1 us after pd falls misses 0.02 and 0.03 at tt.

## Loop coefficients

The target noise transfer function is 1 - 2 cos(theta) z^-1 + z^-2 with its zeros at
fB/sqrt(3) (1.155 MHz). `essfir/coefficients.py` finds the continuous-time loop for an NRZ pulse
delayed by half a period by impulse invariance, retunes the feedforward for the 4-tap FIR pulse
by the method of moments and takes the compensation taps as what the integrating path leaves of
the target's first four samples. It scales the states for swing and writes `netlist/values.param`.

| Quantity | NRZ loop | FIR loop |
|---|---|---|
| feedforward of x1, x2 (loop units) | 1.997, 0.994 | 3.486, 0.983 |
| direct and compensation taps at delays 1 to 4 | 0.874 | 1.530, 1.405, 1.030, 0.405 |

| Component | Value |
|---|---|
| R_in, C1 (per side) | 10 kOhm, 1255 fF at the mid code |
| R_2, C2 | 69.3 kOhm, 600 fF |
| R_g (B path) | 364 kOhm |
| R_f1, R_f2 (summer) | 12.5 kOhm, 8.33 kOhm |
| I_D (main DAC) | 50 uA, 4 taps of 12.5 uA |
| compensation taps | 1.092, 1.003, 0.735, 0.289 times iref |

The program's exact state-space simulation of the loop (2^16 samples, -6 dBFS, Blackman window,
SQNR averaged over four tones across the band because one tone wanders by about 0.5 dB) gives:

| Case | SQNR |
|---|---|
| discrete-time, zeros at DC | 54.7 dB |
| discrete-time, zeros moved | 58.7 dB |
| FIR loop, nominal | 58.7 dB |
| RC at 0.81, 1.00, 1.21 of nominal, trimmed (codes 7, 3, 0) | 58.5, 58.6, 58.1 dB |
| excess loop delay of 0.45 and 0.60 of a period | 58.4, 58.8 dB |

These are quantization-limited figures of the ideal loop. The model's SNDR, with the corner's
block figures, its noise estimate and 5 ps rms of clock jitter, is in the results above.

## RC trim

The trim code scales both integrating capacitors by the factor in the table. The code for a given
part is the one that brings R_in C1 nearest to nominal. The loop and model benches find it by a
search on the first integrator's ramp at their corner; the model bench also reads the second
integrator's ramp at that code.

| rctrim[2:0] | C1 and C2 relative to nominal | R_in C1 of the part, relative to nominal |
|---|---|---|
| 000 | 0.807 | above 1.194 |
| 001 | 0.869 | 1.112 to 1.194 |
| 010 | 0.930 | 1.041 to 1.112 |
| 011 | 0.992 | 0.979 to 1.041 |
| 100 | 1.052 | 0.924 to 0.979 |
| 101 | 1.113 | 0.874 to 0.924 |
| 110 | 1.175 | 0.830 to 0.874 |
| 111 | 1.236 | below 0.830 |

A base capacitor and three switched bits give these factors, a least-squares fit of geometric
steps of 6.2 %. The base is made smaller by the capacitance that the switches and the OTA add
(72 fF on C1, 19 fF on C2), measured on the ramps of the trim deck.

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Yosys, Verilator, Icarus
Verilog, OpenROAD-flow-scripts under `FLOW_HOME` and `signoff`, the project's sign-off command
(`signoff help`). Only a `signoff run` whose last line is SIGNOFF PASS
is signed off. Python packages (numpy, scipy, control, matplotlib, pytest) are installed into
`.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | builds the generated netlists (loop values, sequencer, the dynamic-error bench's recorded bitstream) and the drawn core's GDS from source, copies the netlists over the committed ones and runs the loop bench at tt |
| `make layout` | draws the FIR DAC core into `build/layout/firdac.gds` with the kit's PCells (`$PYTHON_EXE`, which has the klayout module) |
| `make layout-png` | writes the layout plot `doc/firdac-layout.png` |
| `make crossings` | runs the block benches and the loop at the crossings of the supply, temperature, process and passive ranges, outside CI (doc/notes/crossings.md) |
| `make spectrum` | the whole macro converting a sine on transistors (extracted and schematic core, two tones, one at reltol 1e-4) beside the model with the same record, outside CI, written up in `doc/loop-spectrum.md` |
| `make sweeps` | the model's long records at tt, outside CI: SNDR against input level, with random tap weights over 30 seeds, against clock jitter for the FIR and an NRZ DAC, and a tone near the band edge, written to `doc/model-sweeps.md` and `doc/sndr-level.csv` |
| `make plots` | runs the model, ota1, ota2 and loop benches at tt and draws the datasheet's curves into `doc/` |
| `make test` | builds into `build/`, runs the tests, then `signoff run` on each configuration in `signoff/` (essfir and firdac), and prints `signoff/pending` |
| `signoff sim signoff/essfir.toml BENCH --corner tt` | one bench at one corner |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the sources

| Path | Contents |
|---|---|
| `netlist/` | one block a file, hand-written SPICE; `values.param` and `sequencer.sp` are generated |
| `layout/` | the klayout.db script of the drawn FIR DAC core and its plot script |
| `benches/` | ngspice decks, one a bench, and the fixtures that the comparator and dac decks share |
| `essfir/` | coefficient synthesis, the loop bench and its measurement, the model bench, its SNDR and swing measurement, the model's sweeps, the dynamic-error fit and its recorded bitstream, and the loop's spectrum on transistors |
| `model/` | the real-number SystemVerilog model of the loop and its record bench (Verilator); `values.svh` is generated |
| `rtl/`, `synth/` | the power-up sequencer and its synthesis to kit standard cells |
| `tb/` | the sequencer's self-checking Verilator bench around the model, and its reset test on the gate netlist in Icarus |
| `flow/` | the sequencer's OpenROAD flow script, configuration and constraints (stock flow for sg13g2, slow and fast corners) |
| `signoff/` | the sign-off configurations (essfir, of kind models, and firdac, the drawn core, of kind analog), the locked limits and the pending list; `scratch/` holds the crossings and sweeps configurations, which CI does not run |
| `tests/` | pytest tests, their inputs in `tests/cases/`, and planted faults in `tests/faults/` |
| `doc/` | the datasheet with its plots and plot script, the design review table, the model's sweeps and design notes |
