# Loop spectrum on transistors

The whole macro converts a -6 dBFS sine at tt (1.2 V, 27 C) on transistors, with ngspice's
devices silent and the clock free of jitter. `make spectrum` runs it
(`essfir/loopspectrum.py`, configuration `signoff/scratch/spectrum.toml`, outside CI). Each record
holds 1024 samples of dout taken at the rising clock edges, starting 64 cycles after ready rises.
It is measured by `spectrum.short_record` (periodic Hann window, 16 bins in the 2 MHz band, the
tone in three bins, DC in two). The model's column comes from the real-number model with the same
record, tone and trim code, its block figures taken from the corner's decks in the same run, and
its noise and jitter off. A 1024-sample record scatters the SNDR by about 1 dB from tone to tone,
so the columns are compared tone by tone.

## Before the mends of the drawn DAC

Run on the first release's netlists: the drawn core with gp two stages after q and gn one, the
unfiltered DAC reference, trim code 011, reltol 1e-3 and TMAX 50 ps as in the loop bench.

| Core | Tone | SNDR | H2 | H3 | Model SNDR | Model H2 | Model H3 | Wall time |
|---|---|---|---|---|---|---|---|---|
| extracted | 375 kHz (bin 3) | 52.6 dB | -55.1 dBc | -61.9 dBc | 63.2 dB | -76.5 dBc | -78.3 dBc | 81 min, two tones side by side |
| extracted | 625 kHz (bin 5) | 51.0 dB | -52.1 dBc | -58.5 dBc | 60.2 dB | -85.4 dBc | -60.8 dBc | |
| schematic | 375 kHz (bin 3) | 53.6 dB | -54.9 dBc | -66.2 dBc | 60.3 dB | -77.2 dBc | -77.3 dBc | 64 min |

The same 375 kHz record on the extracted core at reltol 1e-4 (the block benches' tolerance, 2.2
hours of wall time) gave 52.7 dB with H2 at -54.3 dBc and H3 at -69.4 dBc, within the record's
scatter of the reltol 1e-3 run, so the simulator's own floor lies below these figures.

The transistor loop lies 7 to 11 dB under the model, and its second harmonic stands 20 to 33 dB
above the model's. Finding 27 of the design review traces the even harmonic to the taps'
unequal switching instants for the two directions, which the model does not have.

A harmonic's figure is the power in its three bins, noise included, so one near the band edge
(H3 of 625 kHz falls in bin 15) reads the shaped quantization noise there rather than distortion.

The dac bench measures the extracted core's crossover skew at tt as -31.5 ps (a tap turning
towards sn crosses over 31.5 ps after one turning towards sp). The model with that skew applied per
transition, on the same decks' figures and records, gives the second column below. The skew
accounts for part of the second harmonic and of the SNDR gap, and the rest is the core's slow
settling and its kicks into vndac, which the model does not carry.

| Tone | Transistors, extracted | Model, no skew | Model, -31.5 ps skew | H2, transistors | H2, model with skew |
|---|---|---|---|---|---|
| 375 kHz | 52.6 dB | 63.2 dB | 57.0 dB | -55.1 dBc | -61.6 dBc |
| 625 kHz | 51.0 dB | 60.2 dB | 57.2 dB | -52.1 dBc | -59.6 dBc |

The model-with-skew column was run from the decks' logs of the extracted run above and the dac
bench's skew at tt (`signoff sim signoff/firdac.toml dac --corner tt` on the same netlists).

## After the mend of the switch drive

Run on the netlists of the core before its gate jumpers were shielded from the tails (attempt 5
in doc/notes/firdac-crossover.md; attempt 6 was not run through `make spectrum`): both switch gates
of a tap launched by one clocked stage and drawn as mirror images, the q stage on its own clocked outputs, the same 1u/4u sink units and the
unfiltered DAC reference, trim code 011, reltol 1e-3. The tones, records and measurement are those
above. The dac deck of the same run gave a crossover skew of -5.5 ps on the extracted core and
-0.7 ps on the schematic core, and the last model column applies it per transition. The wall times
come from a machine running nine simulations on eight cores at low priority, so they are longer
than the runs' CPU time.

| Core | Tone | SNDR | H2 | H3 | Model SNDR | Model H2 | Model H3 | Model SNDR with skew | Wall time |
|---|---|---|---|---|---|---|---|---|---|
| extracted | 375 kHz (bin 3) | 63.0 dB | -71.2 dBc | -82.4 dBc | 60.0 dB | -70.8 dBc | -77.5 dBc | 57.9 dB | 125 min |
| extracted | 625 kHz (bin 5) | 55.4 dB | -69.6 dBc | -57.0 dBc | 63.8 dB | -73.0 dBc | -71.1 dBc | 60.3 dB | 127 min |
| schematic | 375 kHz (bin 3) | 59.7 dB | -65.5 dBc | -76.0 dBc | 57.9 dB | -76.0 dBc | -79.8 dBc | 59.4 dB | 107 min |
| schematic | 625 kHz (bin 5) | 64.0 dB | -77.8 dBc | -67.8 dBc | 65.5 dB | -79.9 dBc | -67.3 dBc | 57.9 dB | 110 min |

The second harmonic fell from -52 to -55 dBc before the mend to -65 to -78 dBc, within 0.4 to 10.5
dB of the model's, and three of the four records now lie within 3 dB of the model with the same
figures, two of them above it. No record meets the goal of 1.5 dB, the nearest being the schematic
core at 625 kHz, 1.51 dB under the model. The extracted core at 625 kHz lies 8.4 dB under the model,
and its figure at bin 15 (H3) of -57 dBc is shaped noise at the band edge, 14 dB above the model's.
The two model columns, which differ only by a skew of 0.7 or 5.5 ps, already differ by 1.5 to 7.6
dB, so a 1024-sample record cannot separate a gap of that size from the record's scatter. The
extracted core's slow settling (1046 ps at tt) and its kicks into vndac are the likely cause of the
excess at the band edge. dac_settling and dac_dynamic_error measure them, and no run here separates
them.

The same 375 kHz record on the mended extracted core at reltol 1e-4 (`make spectrum`, 4.2 hours of
wall time beside the runs above and a clean-clone run) gave 59.5 dB with H2 at -74.2 dBc and H3 at
-80.8 dBc, against 63.0 dB, -71.2 dBc and -82.4 dBc at reltol 1e-3. The simulator's tolerance
alone moves this record by 3.4 dB, so on this core the reltol 1e-3 figures carry a numerical
scatter of that size. At reltol 1e-4 the record lies 0.5 dB under the model without skew and
1.6 dB above the model with it.
