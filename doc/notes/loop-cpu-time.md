# Loop bench CPU time

The loop bench simulates about 850 MOS (456 of them in the sequencer's 31 standard cells) for
1.6 us with TMAX 50 ps. The first run at tt took 1075 s of CPU, against the 8-minute budget a
corner. At 50 ps steps the run is bound by the number of time points (about 60,000, of which
the step limit alone sets 32,000) and by the cost of each, about 3.4 Newton iterations.

A 500 ns slice at tt took 342 s with reltol 1e-4 (the configuration's default for the kit's
convergence trouble), 177 s with reltol 1e-3 and 162 s with reltol 1e-3 and trapezoidal
integration. The loop deck now sets reltol 1e-3 and keeps gear.

In the first cut's CI run of `make test` the loop took 708 s at tt, 646 s at ss_cold and 695 s at
ff_hot, plus about 40 s for the trim search, about 40 % over the 8-minute budget.

## Drawn core extracted

Magic extracts every finger of the drawn core's returns and every dummy unit as its own device,
389 devices in place of the schematic's 158. A whole loop run at ss_cold with the core extracted
took 873 s of CPU on a loaded machine, under the 30 minutes a corner that the plan allows, so the
layout was kept. In the clean-clone run of `make test` with the core extracted the loop took
1015 s at tt, 917 s at ss_cold and 1010 s at ff_hot, plus 35 to 38 s for the trim search. Beside
the comparator's and the DAC's mismatch samples of the same run, each corner took about 30 minutes
of wall time, so the bench's time-out is 60 minutes. In the later clean-clone run that added the
model, noise and sequencer benches, the loop took 1046, 960 and 1050 s of CPU, and 837 s at tt
when run alone on a quieter machine.

## Filtered DAC line

With the DAC reference on its filtered line the whole loop at tt took 1278 s of CPU run alone,
against 1201 s for the mirror before it in the same session. In the line's first clean-clone run
sixteen runs shared the eight cores and the loop at ff_hot passed its 60 minutes; the Makefile now
gives essfir six cores and firdac four (`doc/notes/dac-line-filter.md`).
