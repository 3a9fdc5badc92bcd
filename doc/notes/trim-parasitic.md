# Integrator capacitance offset

The trim search at tt picked code 2 where code 3 was expected. Every code's ramp in the trim deck
was 5 to 6 % slower than R_in C1 predicts, which is an extra 68 to 77 fF across each C1 bank
(fitted from codes 0, 3 and 7). The same ramp on the second integrator showed 18 to 20 fF. The off
bit switches put their junction and overlap capacitance in series with each bit cap, and the OTA
input and reset switches add a little more.

Because the offset is constant in farads, it is a larger share of the small codes and it moved
the whole trim range up. At ss_cold (RC at 1.21 of nominal) code 0 would have left the gain at
about 0.96.

The coefficient program now subtracts 72 fF from C1's fixed part and 19 fF from C2's. After the
change the ramp at code 3 is within 0.1 % of nominal on both integrators (trim deck at tt,
schematic).
