# Operating point of the OTA benches at ss_cold

The ota2 bench at ss_cold (schematic) first stopped at its operating point. Dynamic and true gmin
stepping failed, source stepping failed, and the transient operating point stopped with
'timestep too small'. The last node voltages in the log were nan from vbn onwards, and the rppd
and rhigh instances reported terminal voltages above their vmax. tt and ff_hot converged through
source stepping.

## Cause

The nan values and the vmax warnings show Newton steps that take the kit's compiled models (r3_cmc
for rppd and rhigh, PSP for the MOS) far outside their range. With the default node tolerance of
1 uV the high-gain nodes of the two integrators, each held at its DC point by inductors, had not
settled before such a step.

## Fix

Both OTA benches set `.option vntol=1e-5`. With it, source stepping completes at tt, ss_cold and
ff_hot at trim codes 000, 100 and 111, and no run falls back to a transient operating point. At tt
both benches print the same figures with and without the option. A whole-loop deck with both
integrators at ss_cold may need it as well.
