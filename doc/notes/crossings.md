# Crossings of the specified ranges

The three sign-off corners pair slow transistors with cold, low supply and the highest RC, and fast
transistors with hot, high supply and the lowest RC. The specification's ranges (1.08 to 1.32 V,
-40 to 85 C, process tt, ss and ff, and the kit's bcs and wcs resistor and capacitor corners) also
allow combinations that neither extreme covers. Each block's shortest bench is run once at four of
them, outside CI, from `signoff/scratch/crossings.toml`, which carries the cells, the benches and
the [spice] settings of the sign-off configuration with four corners of its own.

| Crossing | Process | VDD | Temperature | res, cap, hbt | Reason |
|---|---|---|---|---|---|
| slow_cold_typ | ss | 1.08 V | -40 C | typical | slow and cold without the passive corner, so the transistors alone set bias, headroom and speed |
| fast_hot_low | ff | 1.08 V | 85 C | bcs | fast and hot at low supply, where gm/I and output resistance are lowest and the supply leaves the least headroom |
| ss_bcs | ss | 1.08 V | 85 C | bcs | slow transistors against the lowest RC, hot and at low supply, where gm is lowest while the smallest resistors load the OTAs most |
| ff_wcs | ff | 1.32 V | -40 C | wcs | fast transistors against the highest RC, cold and at high supply so that gm is at its highest against the largest capacitors, which is the phase-margin case |

The loop bench, with its trim search, runs at ss_bcs and ff_wcs only, where the trim range is
tested.

## Commands

Both commands are run by `make crossings`. Every figure is from the schematic: the runs take
`--schematic`, so the drawn FIR DAC core is simulated from its schematic as well.

| Benches | Command |
|---|---|
| ota1, ota2, comp, bias, pd, dac, dacref, cdac | `signoff sim signoff/scratch/crossings.toml ota1 ota2 comp bias pd dac dacref cdac --corner slow_cold_typ,fast_hot_low,ss_bcs,ff_wcs --schematic -j 3` |
| loop | `signoff sim signoff/scratch/crossings.toml loop --corner ss_bcs,ff_wcs --schematic -j 2` |

The ota1, ota2 and comp figures below are from a run after those benches took their bias from the
bias block in place of ideal 10 uA sources, and the dac, dacref and cdac figures from the benches
as they stand after the mirror's power-up boost. The bias, pd and loop figures are from the first
run, which had the earlier ota1 bench.

## Results

The figures at the crossings are with the OTA1 gain change described in "OTA1 gain hot at low
supply". The columns tt, ss_cold and ff_hot are the first cut's sign-off figures from the README of
that time, with the ideal bias and before that change, for comparison only. A figure with no row is
printed by its bench and judged by nothing. The comparator offset here is one run without
mismatch. Its row is the sigma of 30 mismatch samples at ss_cold, which the sign-off run keeps.

| Figure | Row and limit | slow_cold_typ | fast_hot_low | ss_bcs | ff_wcs | tt (README) | ss_cold (README) | ff_hot (README) | At the crossings |
|---|---|---|---|---|---|---|---|---|---|
| ota1.tail_mv | ota2_tail, >= 100 mV | 137.3 | 199.6 | 137.1 | 319.6 | 232 | 123 | 340 | met |
| ota1.pm_deg | pm_int1, >= 55 deg | 75.4 | 71.2 | 73.0 | 63.8 | 74.0 | 74.2 | 72.1 | met |
| ota1.gbw_mhz | ota1_gbw, >= 250 MHz | 213.2 | 326.1 | 251.8 | 436.7 | 307 | 356 | 284 | missed at slow_cold_typ |
| ota1.gain_db | ota1_gain, >= 50 dB | 61.3 | 50.0 | 50.1 | 65.0 | 53.8 | 56.9 | 51.8 | met, 50.0 at fast_hot_low |
| ota1.cm_pm_deg | pm_cm_int1, >= 55 deg | 91.7 | 82.1 | 83.4 | 102.7 | 88.6 | 93.8 | 79.7 | met |
| ota2.tail_mv | preamp_tail, >= 100 mV | 86.0 | 124.7 | 70.0 | 260.2 | 161 | 67 | 253 | missed at slow_cold_typ and ss_bcs |
| ota2.pm_deg | pm_int2, >= 55 deg | 74.0 | 75.6 | 73.5 | 81.9 | 77.6 | 82.1 | 73.6 | met |
| ota2.gbw_mhz | ota2_gbw, >= 130 MHz | 135.2 | 205.3 | 162.0 | 266.5 | 184 | 199 | 181 | met |
| ota2.gain_db | ota2_gain, >= 40 dB | 52.2 | 43.8 | 43.7 | 56.4 | 50.4 | 53.6 | 48.1 | met |
| ota2.cm_pm_deg | pm_cm_int2, >= 55 deg | 94.4 | 93.4 | 96.0 | 94.5 | 94.1 | 92.5 | 93.2 | met |
| comp.offset_mv | none here | 0.078 | 0.078 | 0.078 | 0.078 | | 3.31 (sigma) | | not judged |
| comp.hyst_mv | none | 0.634 | 0.599 | 0.635 | 0.568 | | | | not judged |
| comp.delay_ps | comp_delay, <= 1500 ps | 864.4 | 550.6 | 793.0 | 286.8 | 462 | 895 | 316 | met |
| dac.fs_err_pct | dac_full_scale, <= 2 % | 1.70 | 1.08 | 2.39 | 1.20 | | | | missed at ss_bcs |
| dac.cm_err_pct | dac_common_mode, <= 5 % | 0.165 | 0.053 | 0.635 | 0.752 | | | | met |
| dac.clkq_ps | dac_clock_to_q, <= 250 ps | 199.6 | 131.1 | 203.2 | 87.3 | | | | met |
| dac.settle_ps | dac_settling, <= 500 ps | 869.1 | 662.8 | 949.7 | 490.6 | | | | missed except at ff_wcs, as at the sign-off corners |
| dacref.settle_ns | dac_reference_settling, <= 375 ns | 252.2 | 284.0 | 196.1 | 328.9 | | | | met |
| cdac.weight_err_pct | cdac_weights, <= 3 % | 1.51 | 0.844 | 0.964 | 2.74 | | | | met |
| cdac.cm_err_pct | cdac_common_mode, <= 5 % | 0.133 | 0.614 | 0.378 | 1.54 | | | | met |
| bias.start_ns | bias_startup, <= 250 ns | 29.0 | 13.0 | 17.8 | 21.7 | 23.7 | 30.0 | 18.4 | met |
| bias.start_zero_ns | bias_startup_zero, <= 250 ns | 15.5 | 13.1 | 11.4 | 15.5 | 14.7 | 16.6 | 13.6 | met |
| bias.idd_pd_na | none | 0.038 | 289.4 | 24.2 | 1.71 | | | | not judged |
| bias.idd_ua | none | 57.7 | 98.6 | 90.1 | 68.5 | | | | not judged |
| bias.vcm_mv | none | 592.7 | 593.8 | 591.2 | 728.4 | | | | not judged |
| bias.iref_ua | none | 6.86 | 13.52 | 12.04 | 8.03 | | | | not judged |
| pd.idd_ua | pd_current, <= 1 uA at tt only | 0.0069 | 3.66 | 0.236 | 0.161 | 0.099 | | | not binding, 3.66 uA at fast_hot_low |
| pd.op_ua | none | 0.0069 | 3.66 | 0.236 | 0.161 | | | | not judged |
| pd.tran_ua | none | -0.032 | 3.65 | 0.200 | 0.110 | | | | not judged |
| pd.itran (A) | none | -3.18e-8 | 3.65e-6 | 2.00e-7 | 1.10e-7 | | | | not judged |
| loop.trim_code | none, 000 and 111 are the ends | | | 110 | 001 | 011 | 000 | 111 | within the range |
| loop.power_mw | power, <= 3.2 mW at tt only | | | 1.92 | 2.18 | 2.08 | (1.04) | (3.64) | not binding |
| loop.wake_ns | wake, <= 1000 ns | | | 444.8 | 546.3 | 546 | 515 | 539 | met |
| loop.dc_mean | none | | | 0.25 | 0.234 | | | | not judged |
| loop.dc_err | dc_corners, <= 0.03 | | | 0 | 0.0156 | 0.0156 | 0 | 0.0156 | met |
| loop.x1_margin_mv | swing_int1, >= 150 mV | | | 396.3 | 487.3 | 426 | 385 | 491 | met |
| loop.x2_margin_mv | swing_int2, >= 150 mV | | | 411.8 | 514.7 | 461 | 405 | 527 | met |
| loop.x1_pp_mv | x1pp_transistors, stretch at tt only | | | 373.0 | 427.1 | 449 | (413) | (435) | not judged |
| loop.ready_ns | none | | | 425.2 | 424.8 | | | | not judged |
| loop.cpu_s | none | | | 665.0 | 724.8 | | | | not judged |
| loop.wall_s | none | | | 736.2 | 799.2 | | | | not judged |
| loop.trim_cpu_s | none | | | 31.9 | 31.4 | | | | not judged |

The trim search picks 110 with the lowest RC and 001 with the highest, so neither crossing reaches
an end of the range. The sign-off corners reach 000 (ss_cold) and 111 (ff_hot) with the same
passive corners, so the transistor corner moves the code by one step.

## Open items

- The preamplifier tail has 86.0 mV of headroom at slow_cold_typ and 70.0 mV at ss_bcs. It is the
  same shortfall as the open preamp_tail row at ss_cold, from the input pair's VGS, and appears
  hot as well as cold whenever the transistors are slow and the supply is 1.08 V.
- OTA1 reaches 213 MHz at slow_cold_typ, where the bias block gives 6.9 uA, and 252 MHz at
  ss_bcs. The same shortfall stands at ss_cold (187 MHz for OTA1 and 118 MHz for OTA2), which
  the GBW rows list.
- The main DAC's full scale is 2.39 % at ss_bcs, over the 2 % that its row holds at the sign-off
  corners. Most of it is the reference mirror's copy (note on the DAC reference mirror).
- A single tap's settling misses 500 ps at every crossing but ff_wcs, as at the sign-off corners.
- OTA1's phase margin is 63.8 degrees at ff_wcs, the least of any corner or crossing, and still
  above 55 degrees.
- The power-down current is 3.66 uA at fast_hot_low, above the 1 uA that binds at tt only.
- OTA1 gain at fast_hot_low, 49.4 dB before the change to OTA1 and 50.0 dB after it, is kept as
  the own row ota1_gain_low_supply (ff_hot at 1.08 V).
