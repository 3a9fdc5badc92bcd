# A circuit slip that moves the model's SNDR

The specification asks for a planted circuit fault that the model must catch through the decks it
runs. The first candidate was a slip of the OTA1 Miller capacitors to four times their size, which
cuts the first OTA's unity-gain frequency to about a quarter. It was set aside before it was
planted, from model records at tt with nominal parameters otherwise (2^15 samples, -6 dBFS,
`model/model_tb.sv` run by hand):

| OTA1 unity-gain frequency | SNDR |
|---|---|
| 300 MHz | 58.8 dB |
| 75 MHz | 57.1 dB |
| 30 MHz | 56.4 dB |
| 20 MHz | 54.9 dB |
| 10 MHz | 50.3 dB |

## Cause

The model's OTA is one pole, linear and without slewing, so a slower OTA only leaves a larger
error at the summing node, which the loop absorbs. The SNDR crosses the 55 dB row only near
20 MHz, about fifteen times the Miller capacitance. On the transistors a fourfold Miller capacitor
would also slew, which the model does not show, so the row could not be expected to catch it.

## Fix

The planted fault (`tests/faults/integ2_resistor_slip.patch`) draws the second integrator's input
resistors with the B-path resistor's width and length, a copy slip that makes R_2 about 5.25 times
its value. The trim deck's second ramp measures 1/(R_2 C2) at about 0.19 of nominal, the
resonator and the noise shaping move with it, and a model record with rate2 scaled by 0.19 gave
45.9 dB at tt, against the 55 dB row. The OTA slips stay with the block benches, where pm_int1
catches the missing zero-nulling resistors.
