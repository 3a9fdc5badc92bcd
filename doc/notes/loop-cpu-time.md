# Loop bench CPU time

The loop bench simulates about 850 MOS (456 of them in the sequencer's 31 standard cells) for
1.6 us with TMAX 50 ps. The first run at tt took 1075 s of CPU, against the 8-minute budget a
corner. At 50 ps steps the run is bound by the number of time points (about 60,000, of which
the step limit alone sets 32,000) and by the cost of each, about 3.4 Newton iterations.

A 500 ns slice at tt took 342 s with reltol 1e-4 (the configuration's default for the kit's
convergence trouble), 177 s with reltol 1e-3 and 162 s with reltol 1e-3 and trapezoidal
integration. The loop deck now sets reltol 1e-3 and keeps gear.

In the CI run of `make test` the loop took 708 s at tt, 646 s at ss_cold and 695 s at ff_hot,
plus about 40 s for the trim search, so it is still about 40 % over the 8-minute budget. The
three corners run in parallel, which keeps the whole sign-off run near 13 minutes on 8 cores.
The sequencer's 456 MOS are more than half of the devices, and they are the next place to look.
