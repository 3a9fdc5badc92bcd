# Input pairs

Every input pair in the loop (OTA1, OTA2 and the preamplifier) is NMOS. All of them sit at the
common mode vcm, which is 0.55 VDD, so the corner that sets the choice is ss_cold: 1.08 V, slow
devices, -40 C and vcm at 0.594 V. A pair, its tail and the input common mode must fit under vcm
with the tail at least 0.1 V in saturation (vds - vdsat, with vdsat taken from the PSP model).

## Why not PMOS

At ss_cold an sg13_lv_nmos w=10u l=0.5u at 20 uA has VGS = 0.39 V, and an sg13_lv_pmos w=20u
l=0.5u at 20 uA has VSG = 0.56 V (single-device operating points at ss_cold, schematic). An NMOS
pair at 0.594 V leaves about 0.2 V for its tail. A PMOS pair would put its source at
0.594 + 0.56 = 1.15 V, above the supply, and would need the input common mode below 0.37 V to
keep even a 0.15 V tail.

## Tail

The tails do not hang on vbn directly. A device at the vbn density (w=2u l=1u for 10 uA) has a
vdsat of 0.151 V at ss_cold, which would leave the tail about 0.05 V in saturation. Each OTA
therefore mirrors 10 uA from vbp into its own diode at one eighth of that density (w=16u l=1u),
which brings vdsat down to 0.098 V. The CMFB tails use the same line. In power-down vbp goes to
VDD, the mirror stops and the line falls to VSS, so every tail opens.

## Operating points at ss_cold

From the ota1 bench at ss_cold (schematic), with OTA2 held in reset so that its inputs sit at its
own output common mode:

| Pair | Size | Current | VGS | Input common mode | Tail node | Tail vds - vdsat |
|---|---|---|---|---|---|---|
| OTA1 | w=40u l=0.5u | 35 uA | 0.392 V | 0.593 V | 0.202 V | 104 mV |
| OTA2 | w=48u l=0.5u | 27 uA | 0.379 V | 0.600 V | 0.221 V | 123 mV (tail_mv) |

tail_mv of the ota1 bench is 232 mV at tt and 340 mV at ff_hot.

The preamplifier (netlist/preamp.sp) has a pair of w=8u l=0.35u at 20 uA a side, small to hold
the summing node's time constant near 0.2 ns. Its tail takes a local diode at a sixteenth of the
vbn density, like the OTAs' tails. The ota2 bench loads the summer with it and reads the tail's
headroom (tail_mv, row preamp_tail) from a copy of the tail at the same gate and drain voltages.

| Corner (ota2 bench, schematic) | Preamplifier tail vds - vdsat |
|---|---|
| tt | 161 mV |
| ss_cold | 67 mV |
| ff_hot | 253 mV |

At ss_cold the tail misses the 0.1 V of the rule above, because the small pair's VGS takes the
rest. The attempts are in the note on the preamplifier tail.

## Output swing at 1.08 V

Both OTAs have PMOS output devices and cascoded NMOS sinks. At ss_cold (ota1 bench, schematic)
the sink drain sits at 0.164 V, the cascode needs 0.136 V and the output device 0.184 V, so each
output stays in saturation from about 0.30 V to 0.90 V. That is 0.29 V either side of vcm per
output, and it reaches saturation limits before it comes within 150 mV of either rail.

## Common mode

One net, vcm, sets every common mode. The driver holds the OTA1 inputs at vcm, and the main DAC
returns half its current to each side so that it does not move them. Both CMFB loops regulate to
vcm, so x1 is the OTA2 input common mode through R_2 and the summer nodes, the mean of x1 and x2,
are the preamplifier input common mode. The output common modes measured in the ota1 bench are:

| Corner | vcm | x1 | x2 |
|---|---|---|---|
| tt | 0.660 V | 0.655 V | 0.663 V |
| ss_cold | 0.594 V | 0.593 V | 0.600 V |
| ff_hot | 0.726 V | 0.716 V | 0.724 V |
