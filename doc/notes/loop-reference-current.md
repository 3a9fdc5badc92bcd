# Loop bench reference current

The first loop run at ss_cold tracked +0.25 of full scale with a bitstream mean of 0.219, a DC
error of 0.031 against the 0.03 row, while tt gave 0.016. The mean stayed low across the whole
window, so the error was a gain error and not a wake-up transient.

The bench fed iref from a fixed 10 uA source. The system makes iref as a constant voltage over an
rppd, so that I_D R_in, and with it the full scale, holds over the resistor corners. With a fixed
current the full scale follows R_in, which is 10 % high at the wcs corner, and the loop tracked
0.25 / 1.09.

The loop and pd benches now copy 0.1 V over an rppd of R_in into the iref pin through a PMOS
mirror, which keeps the finite compliance to VDD.
