# OTA1 gain hot at low supply

At 1.08 V and 85 C with the lowest RC, the ota1 bench (schematic) read 49.4 dB of DC gain with fast
transistors and 48.4 dB with slow ones, under the 50 dB budget. The three sign-off corners did not
show it, because ff_hot runs at 1.32 V (51.8 dB) and ss_cold is cold.

## Cause

Heat lowers gm/I in both stages at once. In the first stage the input pair (l=0.5u) keeps an
output conductance of about 54 uS at every corner, and it dominates the stage. At ss, 1.08 V, 85 C
the pair's gm falls to 731 uS against 903 uS at tt, so the first stage gave 25.0 dB against
27.7 dB. The output stage lost about as much, because its gm fell while its load, R_2 and R_f1 at
their lowest value, is fixed.

## Fix

The cross-coupled PMOS pair on the first-stage nodes was widened from 0.6u to 0.9u. It now cancels
51 % of the first-stage conductance at ss, 1.08 V, 85 C and at most 70 % (ff, 1.32 V, -40 C, wcs),
against 35 % and 49 % before. At 1.2u it would cancel 85 to 90 % cold and the stage would come
close to latching, so the width is kept at 0.9u.

The load devices were narrowed from 8u to 7.7u at the same time, so that each first-stage node
still carries 8.6u of PMOS. With the pair widened alone, the first-stage nodes rose, the output
devices carried less current and the common-mode feedback left x1 4.5 mV low at ss_cold, which
cost the preamplifier tail 1.6 mV of its already short headroom. With the loads narrowed, x1 sits
within 0.4 mV of its old common mode.

| Corner | Gain before | Gain after |
|---|---|---|
| ff, 1.08 V, 85 C, bcs | 49.4 dB | 51.8 dB |
| ss, 1.08 V, 85 C, bcs | 48.4 dB | 50.7 dB |
| tt | 53.8 dB | 57.1 dB |
| ss_cold | 56.9 dB | 61.4 dB |
| ff_hot | 51.8 dB | 54.6 dB |

The first two rows are from the crossings configuration, the last three from the sign-off
configuration, each before and after the change on the same bench (schematic, trim code 100). Phase
margin moved by less than 1 degree, GBW by less than 2 MHz and the OTA2 tail headroom by less than
0.1 mV at the sign-off corners.

These figures are from the ota1 bench while it still biased the OTAs from ideal 10 uA sources.
With the bias block in the bench the gain at ff, 1.08 V, 85 C is 50.0 dB (crossings run,
schematic), and the own row ota1_gain_low_supply holds that case at ff_hot and 1.08 V.
