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
                +------- q1..q4 <- TSPC chain (falling edge) <------------------+
                                        q1 -> dout
clk -> clkbuf (gated by pd) -> comparator (rising), chain (falling), sequencer
pd -> sequencer -> bias_en, rst_int, ready;  bias (beta multiplier) -> OTAs, comparator, vcm
iref -> DAC reference mirror (opened in power-down)
```

## Results

Figures are from `signoff sim` and `signoff run` on the schematic (hand-written SPICE with kit
devices, junction areas and estimated wire loads), at the corners of the specification: tt
(1.2 V, 27 C), ss_cold (ss, 1.08 V, -40 C, resistors and capacitors wcs) and ff_hot (ff, 1.32 V,
85 C, bcs). No figure here comes from an extracted layout or from the model yet.

RESULTS_TABLE

Rows not met or not built are listed with their reasons in `signoff/pending`, which CI prints.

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
released. pd must be held high while VDD and clk come up, because the sequencer's flops have no
other reset.

## Power-down and wake-up

In power-down the clock buffer holds the internal clock low, the bias and its start-up are off,
the OTA tails and the vcm divider are open, the DAC reference is cut from iref by a series switch
and every dynamic node of the flip-flops is pulled to a rail. When pd falls the sequencer leaves
reset through a two-flop synchronizer, asserts bias_en after three cycles, holds the integrator
resets for 48 cycles (375 ns) and then releases them and raises ready. The DC window of the rows
is the 128 cycles from the first rising clock edge after ready.

## RC trim

The trim code scales both integrating capacitors by the factor in the table. The code for a given
part is the one that brings R_in C1 nearest to nominal. The loop bench finds it by a search on the
first integrator's ramp at its corner.

TRIM_TABLE

## Building and testing

The project needs the IHP SG13G2 kit under `PDK_ROOT`, ngspice, Yosys and `signoff`, the
project's sign-off command (`signoff help`). Only a `signoff run` whose last line is SIGNOFF PASS
is signed off. Python packages (numpy, scipy, control, matplotlib, pytest) are installed into
`.venv` by the Makefile.

| Command | What it does |
|---|---|
| `make` | builds the generated netlists (loop values, sequencer) from source, copies them over the committed ones and runs the loop bench at tt |
| `make test` | builds into `build/`, runs the tests, then `signoff run` on each configuration in `signoff/`, and prints `signoff/pending` |
| `signoff sim signoff/essfir.toml BENCH --corner tt` | one bench at one corner |

CI runs `.ci/run`, which installs what is missing and calls `make test`.

## Layout of the sources

| Path | Contents |
|---|---|
| `netlist/` | one block a file, hand-written SPICE; `values.param` and `sequencer.sp` are generated |
| `benches/` | ngspice decks, one a bench |
| `essfir/` | coefficient synthesis, the loop bench and its measurement |
| `rtl/`, `synth/` | the power-up sequencer and its synthesis to kit standard cells |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest tests, and planted faults in `tests/faults/` |
| `doc/` | the design review table and design notes |
