# Loop bench operating point

With the reference current taken from a resistor, the loop bench's operating point failed at
ss_cold (dynamic gmin, true gmin and source stepping all failed, then "timestep too small" at the
initial point with trouble on vcm). In power-down most analog nodes are held only by off devices,
so the operating point of that state is poorly conditioned. Tighter tolerances (reltol 1e-4,
vntol 1e-5) and gmin 1e-15 did not help.

The bench now starts every node at zero (uic) and ramps VDD, the reference supply and pd together
over 20 ns, so the macro powers up with pd held high, as the port table asks. The clock starts
6 ns after the ramp and pd falls at 50 ns as before. The same start also exercises the sequencer's
reset at power-up.
