# Compensation DAC cell weights

A compensation tap is a scaled main tap. Its sink stacks two bottom fingers in series under a top
finger, so each sink finger carries half a mirror unit (1.25 uA), and it has 8*ratio fingers. The
returns are 20*ratio PMOS fingers of the mirror's 0.25 uA unit on each side. Widths follow ratio
exactly and finger counts are rounded, so a finger differs from the 1 um unit by at most half a
finger over the count. Finger width matters because the kit's threshold depends on it: at ss_cold a
1.5 um finger carries about 5 % more current per micron than a 1 um finger.

## Failure

The coefficient synthesis now gives ratios of 0.29 to 1.09, against the 0.05 to 0.5 first expected.
A single-stack cell with 4*ratio full mirror units was tried for them. In a DC run of the weights at
ss_cold (schematic), ratio 0.37 has 1.48 fingers and came out 5.0 % high, and ratio 0.33 came out
3.4 % high.

## Fix

The two-finger stack doubles the finger count, and the top at 0.6 of the unit's width per finger
centres the stack on the mirror. Weights below are relative to iref, so they include the mirror's
own error (up to +2.5 % at ff_hot, which the main taps share).

| Ratio | tt | ss_cold | ff_hot |
|---|---|---|---|
| 0.2891 | +2.1 % | +1.8 % | +2.4 % |
| 0.33 | +1.2 % | -1.6 % | +3.2 % |
| 0.37 | +1.5 % | -0.3 % | +2.7 % |
| 0.45 | +1.2 % | -1.4 % | +3.0 % |
| 0.7349 | +1.3 % | -0.6 % | +2.7 % |
| 1.0029 | +1.4 % | -0.3 % | +2.6 % |
| 1.0923 | +1.2 % | -0.7 % | +2.7 % |

The common-mode current (sink less both returns) stays within 2.1 % of the tap current.
