# Sink unit gate contact

Each sink unit joins its two gates with a poly strip between the bottom and top fingers, and one
contact takes the strip up to the vndac line on Metal2.

## Failure

The first layout used the kit's via_stack from GatPoly to Metal2 alone. Its Metal1 landing is
0.29 um by 0.21 um, which is 0.061 um2, and the KLayout deck flagged all 20 units under M1.d
(minimum Metal1 area 0.09 um2). The dummy units passed, because their contact has a Metal1 strap
down to the VSS rail.

## Fix

A Metal1 pad of 0.4 um by 0.3 um is drawn over each unit's gate contact. It stays more than 1.5 um
from the bottom finger's source strip and from the unit's middle node.
