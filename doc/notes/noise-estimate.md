# In-band noise estimate over its budget

The noise bench (`benches/noise.sp`, .noise of integrator 1 with the clock stopped, the drawn
FIR DAC core extracted, 1 kHz to 2 MHz) prints an in-band input-referred noise estimate of
169.5 uV at tt, 171.5 uV at ss_cold and 163.9 uV at ff_hot (`signoff sim ... noise` at tt and
the model bench's own noise decks at ss_cold and ff_hot). The plan's budget is 85 uV: 26 uV from
the input resistors, 47 uV from the main DAC and 65 uV from OTA1.

| Part, at tt | Estimate |
|---|---|
| input resistors R_in | 27.2 uV |
| OTA1 | 26.2 uV |
| main DAC, core and reference mirror | 165.2 uV |
| of which the reference mirror (dac_mirror) | 151.5 uV |
| iref's own source, printed apart and left out | 202.7 uV |

## Cause

Nearly all of it is the DAC reference mirror's white noise. A run of the same deck from 200 kHz
to 2 MHz, 90 % of the band, still gave 135 uV from the mirror, so flicker noise is a small part.
The mirror's diodes and its 20 uA copy set the gate voltage of every sink, so their noise is one
relative current error common to the whole DAC, at full scale about 0.5 V times that error. With
the clock stopped all four taps sink on one side and the error reaches the output in full. In the
loop it is multiplied by the FIR DAC's output, a quarter of the sum of the four taps, whose rms is
under one, so the clock-stopped figure is an upper bound. How far under it the clocked figure lies
was not simulated: ngspice has no periodic noise analysis.

rppd and rhigh do make thermal noise in .noise: `tests/test_resistor_noise.py` checks both
against 4kTR at 1 MHz, and R_in's share is close to its 26 uV budget.

## Consequence and fix

The model adds the whole estimate at its input, so its SNDR carries the upper bound: 57.2, 57.1
and 57.3 dB at tt, ss_cold and ff_hot (model bench), against the 55 dB row. The project's own row
noise_estimate (at most 85 uV) is missed and listed in `signoff/pending`. The mend named then was
a low-pass filter on the mirror's gate lines (an rppd in series with a cap_cmim on vndac and
vpdac) with its corner well under 2 MHz; the power-up boost of the mirror must then charge the
filter capacitors too, so the dacref and wake rows would need rerunning at every corner. It is
built on the sinks' line, below.

## With the filtered gate line

The line is built (`doc/notes/dac-line-filter.md`): the sinks take their gate through 50 kOhm
into 30 pF of MIM, a 106 kHz corner, and the copy path's PMOS units and the vnd diode were
resized for noise. The noise deck lists the line's rppd and the new devices, with the bypass
open as in conversion. The clean-clone run of `make test` on commit 3d07dad gave 112.6, 112.7 and
111.3 uV at tt, ss_cold and ff_hot, still over the 85 uV budget:

| Part, at tt | Estimate |
|---|---|
| input resistors R_in | 27.2 uV |
| OTA1 | 26.2 uV |
| main DAC, core, reference mirror and line | 105.9 uV |
| of which the reference mirror and line (dac_mirror) | 83.3 uV |
| iref's own source, printed apart and left out | 88.8 uV |

The filter passes what lies under its corner: an own run with an earlier sizing of the copy path
put 46 uV of the mirror's 82.9 uV in the line's own rppd, 42 uV in the PMOS copy diode, 38 uV in
the input diode and 27 uV in the leg. The model, which still adds the whole estimate at its
input, gave 58.2, 57.7 and 58.0 dB at tt, ss_cold and ff_hot in the same run.
