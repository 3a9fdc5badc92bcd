# Sink array placement

The 20 sink units of the drawn core sit in three rows of seven with the centre slot a dummy, and a
ring of dummy units around them, every unit in the same orientation. Slots are numbered from the
centre, so the five units of a tap cancel a linear gradient in either direction when their
positions sum to (0, 0). layout/firdac.py asserts this for every tap before it draws.

| Tap | Slots (column, row) |
|---|---|
| 1 | (-3, -1), (-2, -1), (1, 0), (1, 1), (3, 1) |
| 2 | (-3, 0), (-2, 0), (0, -1), (2, 1), (3, 0) |
| 3 | (3, -1), (2, -1), (-1, 0), (-1, 1), (-3, 1) |
| 4 | (-2, 1), (-1, -1), (0, 1), (1, -1), (2, 0) |

## Failure

The first pattern gave tap 1 the slots above and the other taps its 180 degree rotation and its
two mirror images. The rotation shares (-3, -1) and (3, 1) with tap 1, and the mirror about the
middle row shares (1, 0). No other choice of tap 1 avoids this. The mirror about the middle row
maps each middle-row slot onto itself, so a tap that holds one always overlaps that image, and a
search of every centred set found no partition into two pairs of images either.

## Fix

Tap 3 is the mirror of tap 1 about the centre column. Taps 2 and 4 were taken from a search of all
partitions of the 20 slots into four centred sets that contain taps 1 and 3. Each tap still spans
all three rows, so a gradient along the columns or a bow across the rows moves every tap alike to
first order.
