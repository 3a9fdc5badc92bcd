# Compensation DAC cell weights

A compensation tap is a scaled main tap, sinking ratio times iref from yp or yn. Its sink stacks two
bottom fingers in series under a top finger, so each sink finger carries half a mirror unit
(1.25 uA), and it has 8*ratio fingers. The returns are 20*ratio PMOS fingers of the mirror's
0.25 uA unit on each side. Widths follow ratio exactly and finger counts are rounded, so a finger
differs from the 1 um unit by at most half a finger over the count. Finger width matters because
the kit's threshold depends on it: at ss_cold a 1.5 um finger carries about 5 % more current per
micron than a 1 um finger.

## Testbench

The cdac bench feeds the four cells at the ratios of the coefficient file from the schematic mirror
and the drawn core, into the summer's resistors with x1 and x2 held at vcm. The core's flip-flops
set the tap states with a walking one on a clock of one pulse every 200 ns, so that vndac has
settled from the kick of each change (about 5 mV, fading in 25 to 35 ns) before a state is read.
A weight is half the change of the differential current from the all-zero state, against ratio
times the iref that the bench delivers. The common mode is the sum of the currents into yp and yn
(sinks less returns) in the worst state, as a share of the total sink current.

| Corner (cdac bench, extracted core) | ratio 1.0923 | 1.0029 | 0.7349 | 0.2891 | common mode |
|---|---|---|---|---|---|
| tt | +0.91 % | +1.03 % | +1.00 % | +1.72 % | 0.64 % |
| ss_cold | -0.95 % | -0.52 % | -0.73 % | +1.62 % | 0.12 % |
| ff_hot | +2.17 % | +2.08 % | +2.17 % | +1.87 % | 1.20 % |

The weights include the mirror's own error (up to +2.5 % at ff_hot), which the main taps share.

## Failure

The coefficient synthesis gives ratios of 0.29 to 1.09, against the 0.05 to 0.5 first expected.
A single-stack cell with 4*ratio full mirror units was tried for them. In a DC run of the weights at
ss_cold (schematic), ratio 0.37 has 1.48 fingers and came out 5.0 % high, and ratio 0.33 came out
3.4 % high.

The two-finger stack doubles the finger count, and the top at 0.6 of the unit's width per finger
centres the stack on the mirror. Scratch DC runs then gave weights within -1.6 to +3.2 % of their
targets over ratios of 0.29 to 1.09 and the three corners, and common mode within 2.1 %.

A first cdac bench read each state one 128 MHz period after the change. There the vndac kick of
the main taps, whose summing nodes swing 0.25 V on R_in, put the ratio 0.2891 tap at -3.1 % (tt)
and -3.4 % (ff_hot), and the same tap moved to the first position read -9.5 % (ff_hot). The bench
now holds each state for 200 ns.
