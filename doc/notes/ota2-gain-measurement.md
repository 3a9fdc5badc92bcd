# OTA2 gain under load

After R_g moved from rhigh to rppd (364 kOhm instead of about 2.3 MOhm), the ota2 bench's DC gain
fell from 44 dB to 31 dB at every corner while the phase margin did not move. The gain was read
as x2 over the OTA input at 1 kHz with the whole loop filter around it. At that frequency the B
path and integrator 1 drive x1 hundreds of times larger than x2 and in opposite phase, and
the summer then loads x2 heavily, so the figure showed the resonator and not the OTA.

The bench now reads the gain from a second copy of ota2 held at its operating point by inductors
and loaded by the summer with x1 at vcm. That gives 50.4 dB at tt, 53.6 dB at ss_cold and
48.1 dB at ff_hot (ota2 bench, schematic).
