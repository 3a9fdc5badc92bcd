# Bias start-up branch left on at ss_cold

In the first sizing the start-up pull-up xsu1 was w=0.5u l=10u and the sense device xsu2 was
w=1u l=1u. At ss_cold the sense device, with ngate at 0.40 V, could not pull node kick below the
threshold of xsu4 against the pull-up. kick settled at 0.36 V, and xsu4 kept sinking current from
pgate, which raised the reference current by 11 %.

The fix lengthens xsu1 to l=20u and doubles xsu2 to w=2u. kick now settles near 13 mV at every
corner, and the pull-up draws 0.65 to 1.03 uA.

The figures below are from DC operating points of the bias cell alone with the bench's reference
probe (an sg13_lv_nmos w=2u l=1u from vbn into 0.6 V), from the schematic.

| Corner | kick before (V) | probe before (uA) | kick after (V) | probe after (uA) |
|---|---|---|---|---|
| tt | 0.089 | 10.04 | 0.013 | 10.03 |
| ss_cold | 0.364 | 6.79 | 0.013 | 6.14 |
| ff_hot | 0.068 | 15.05 | 0.013 | 14.97 |
