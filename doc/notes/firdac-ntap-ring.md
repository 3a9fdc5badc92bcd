# Return array n-well ring

The return array sits in one n-well with an ntap ring of four ntap1 strips, each 1 um wide so that
the buried layer that the PCell draws meets NBL.a.

## Failure

The ntap1 PCell insets its Metal1 by 0.03 um to 0.16 um from the ends of the strip. Where the side
strips met the top and bottom strips, the insets left four Metal1 notches of about 0.06 um, which
the KLayout deck reported under M1.b (minimum space or notch 0.18 um).

## Fix

The script draws a solid Metal1 rectangle over the whole of each ring strip, so that the four
strips merge into one closed ring of Metal1. The ptap ring of the sink array was drawn this way
from the start.
