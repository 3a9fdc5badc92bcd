# Crossover skew of the drawn core

In the drawn core each tap's gp is two stages after q (through qb) and gn one, with a strong
pull-up and a weak pull-down, so a tap turning towards sn crosses over later than one turning
towards sp. The dac bench measures it on tap 1 (crossover_skew_ps, q rising less q falling).

| Corner (dac bench, extracted core) | crossover_skew_ps |
|---|---|
| tt | -31.5 |
| ss_cold | -43.5 |
| ff_hot | -25.5 |

These come from `signoff sim signoff/firdac.toml dac --corner tt,ss_cold,ff_hot` on the netlists in
this tree. The own row dac_crossover asks at most 3 ps and is missed at every corner.

## Attempt 1: complementary flip-flops

Each tap register became a pair of TSPC flip-flops on one clock inverter, a true flop on q and a
complement flop on qb, each on its own chain from c and its inverse, so that one driver input rises
while the other falls in either direction. With it, the sink unit went to a 1u/10u bottom finger
under a 4u/1u top finger and the returns to 16 fingers a side. The layout script drew both flops
of a pair side by side in the flop row. The dac bench, with an ideal filtered gate line in place
of the mirror (a private copy of the bench), gave:

| Corner | crossover_skew_ps | settle_ps | clkq_ps |
|---|---|---|---|
| tt, schematic core | -0.2 | 305 | 126 |
| ss_cold, schematic core | -1.0 | 259 | 195 |
| ff_hot, schematic core | -0.1 | 210 | 91 |
| tt, extracted core | -14.6 | 1001 | 168 |
| ss_cold, extracted core | -27.5 | 1191 | 264 |
| ff_hot, extracted core | -16.9 | 611 | 120 |

The schematic skew fell under 1 ps, but the extracted skew only halved. Every internal node of the
complement flop carried more wiring capacitance than its twin (z 12.9 fF against 8.7 fF, y 11.5 fF
against 8.2 fF, n1 3.1 fF against 1.6 fF), because its tracks ran further along the channel.
Alternating the true and complement nets on the channel tracks (attempt 2) left 14.2 to 14.6 ps at
tt. The added flops also loaded ck and each q line, so clock to q at ss_cold rose from 236 ps to
264 ps, past the 250 ps row, and the core was not kept.

The next step is to draw the complement flop as the mirror image of the true flop about the shared
clock inverter, so that each pair of nodes has the same wiring, with the flop's output stage sized
up for the added q load.

## Attempt 3: one clocked stage for both switch gates

Each tap register became a master latch, transparent while ck is high, and two clocked stages
behind it. One gives q and qb for the tap lines. The other launches gp and gn from the falling ck
edge through one shared clock PMOS (node st) and two 4u pull-ups gated by mb and m, with 0.5u
pull-downs behind one clock NMOS on ckb (node sb) and a weak cross-coupled keeper. The pd inverter
went, since the pd clamp pulls the master's x low, and the flip-flop pitch grew to 51 um. The tap
row's rail had to move up for the 4u devices. DRC and LVS pass.

| dac bench, tap 1 | crossover_ps | clkq_ps | settle_ps | core_mirror_ua |
|---|---|---|---|---|
| tt, schematic | 2.3 | 107 | 548 | 179 |
| tt, extracted | 4.7 | 183.2 | 862 | 223 |
| ss_cold, extracted | 17.4 | 284.6 | 1304 | 206 |

The rising gate reached half supply after 69 ps at tt (extracted), but the falling gate left vdd
only after ckb, and crossed half supply at 194 ps. For about 120 ps both switches were fully on
and the tap current split evenly, which is exactly the half-way level the bench looks for, so the
crossing instant was set by millivolts on that plateau rather than by either gate's delay.

## Attempt 4: cross pair pulls the falling gate

The cross-coupled NMOS devices of the keeper went from 0.3u/0.5u to 0.5u/0.13u, so that the rising
gate pulls the other one down as it passes threshold instead of waiting for ckb. On the schematic
the falling gate then crossed half supply 31 ps after the rising one at tt and the plateau was
gone. The figures below come from `signoff sim signoff/firdac.toml dac --corner CORNER --samples 0`
(with `--schematic` where marked). The gate instants (from the falling ck edge to half supply) come
from a copy of the deck with added measurements.

| dac bench, tap 1 | crossover_ps | gp rise, gn rise | gn fall, gp fall | clkq_ps (q1 rise, fall) |
|---|---|---|---|---|
| tt, schematic | 2.0 | 66.1, 66.6 ps | 97.8, 99.4 ps | 107 (94, 107) |
| ss_cold, schematic | 1.5 | 102.7, 103.5 ps | 156.6, 158.5 ps | 166 (145, 166) |
| tt, extracted | 1.0 | 93.9, 100.0 ps | 183.2, 184.4 ps | 183.1 (143, 183) |
| ss_cold, extracted | 9.0 | 153.4, 162.8 ps | 301.3, 301.2 ps | 284.0 (224, 284) |
| ff_hot, extracted | 0.8 | | | 135 |

On the extracted core the falling gates are no faster than in attempt 3. Each gate carries 9 to
10 fF of wiring (gp1 9.2 fF, gn1 10.2 fF at ss_cold), and a 0.5u pull-down is slow against it.
gn also rises 6 to 9 ps later than gp, because it carries 1 fF more wiring, 0.6 fF of it to m. The
stage is drawn with every gate column right of its device and gp and gn on neighbouring tracks,
so the two halves are not mirror images and the gn stubs cross the gp track.

Clock to q misses at ss_cold on the falling q1, which waits for ckb and the series NMOS pair.
q1 carries 25 fF of wiring and ckb 14 fF, because ckb and ck now run down to the tap row.

The core and mirror draw 228 uA at tt (extracted) against 180 uA for the first release's core,
most of it for the wiring of m, mb, ck and ckb down to the tap row.

With c, ck and pd low the master holds, so its operating point is not set by any input. An .op
deck of the core with the mirror on 10 uA and the summing nodes at 0.55 vdd put every tap in the
power-down state (q high, gp high, gn low) at tt and ss_cold on both netlists and at ff_hot on the
extracted one. At ff_hot on the schematic the second tap came up the other way (q2, gp2 low). Every
gate sat at a rail in every case, but the state is left to the solver and not yet defined by the
design.

The next step is to draw the gate stage as a true mirror image about its clock devices, with gp
and gn on tracks at equal depth and stubs of equal length, and stronger pull-downs so that the
falling gate follows the rising one on the extracted core too. The clock to q needs a larger local
clock inverter and q pull-down, or a shorter ckb.

## Attempt 5: a mirrored gate stage with its clock devices at the gates

The gate stage was redrawn as two halves mirrored about one clock entry, gp and gn on tracks at
equal depth with stubs of equal length. A shared clock PMOS at the supply let gp discharge into gn
through both data PMOS while m and mb were briefly low together, so each half now has its data
pull-up at VDD and its own clock PMOS at its gate, and the clocked pull-downs sit at the gates too.
The q stage got the same order, with its cross pair at 0.5u. With the q stage's NMOS stack at 2u,
clock to q was 253.7 ps at ss_cold on the falling q1, which waits for ckb, and a 3u stack gave
224.8 ps. DRC and LVS pass. From `signoff sim signoff/firdac.toml dac --corner CORNER --samples 0`
(extracted core):

| Corner | crossover_skew_ps | gp_rise_ps | gn_rise_ps | charge_skew_ps | clkq_ps | settle_ps |
|---|---|---|---|---|---|---|
| tt | -5.5 | 85.8 | 86.2 | -30.0 | 145 | 1046 |
| ss_cold | -9.3 | 133.7 | 134.5 | -34.2 | 225 | 1260 |
| ff_hot | -5.6 | 56.7 | 57.1 | -26.1 | 100 | 619 |

The rising gates now match within 0.8 ps, so the drive is no longer the cause. The instant towards
sn is still later, and the charge delivered in the first period after a change is 26 to 34 ps short
towards sn against sp, so the remaining difference comes from the tail's and the pins' settling
after the switches, which differs with the side. Attempt 4 read 1.0 and 0.8 ps at tt and ff_hot
because its gn rose 6 ps late and that offset the side's slower settling, while at ss_cold it read
9.0 ps. dac_crossover stays open at 5.5, 9.3 and 5.6 ps.

The next change is on the side after the switches: sp and sn drawn as a mirrored pair from the
switch drains to the pins with equal wiring and equal coupling to the gate lines, and the tail's
settling made faster, which the filtered reference line (no vndac kick) and a smaller tail
capacitance both help.

## Attempt 6: shields between the gate jumpers and the tails

The extracted netlist of attempt 5 showed why the charge differed with the side: each gate's
jumper to its cross device ran in the tap row's channel above the tails, gp's two tracks from
tail 1 and gn's one track, so gn1 coupled 0.61 fF into tail 1 and gp1 0.34 fF, and tap 2's gates
0.48 and 0.16 fF. A rising gate pushes its coupling times the supply into the tail, which then takes
that much less from the pin, and the falling one pulls the same back. 0.27 fF at 1.2 V is 0.32 fC,
26 ps at the tap's 12.5 uA, of the size of the 30 ps charge skew.

The jumpers moved to tracks 8 (gp) and 9 (gn), with a VSS shield on track 7 and another on track
10 across the tap row, so that each jumper has the other jumper on one side and a shield on the
other, and the tails moved one track down. Each gate's coupling to its tail is now 0.087 fF on
both sides, and gp1 and gn1 carry 11.9 fF each. DRC and LVS pass. From `signoff sim
signoff/firdac.toml dac --corner CORNER --samples 0` (extracted core):

| Corner | crossover_skew_ps | gp_rise_ps | gn_rise_ps | charge_skew_ps | clkq_ps | settle_ps |
|---|---|---|---|---|---|---|
| tt | -1.5 | 89.9 | 89.9 | -5.2 | 144.9 | 1075 |
| ss_cold | -3.4 | 140.1 | 140.1 | -9.8 | 224.7 | 1309 |
| ff_hot | -1.2 | 59.6 | 59.7 | -2.6 | 100.3 | 626 |

The crossover difference fell to a third and meets the row at tt and ff_hot; at ss_cold it misses
by 0.4 ps. The shields add about 1.5 fF to each gate, so the gates rise 3 to 6 ps later and
settling is 1 to 4 % slower.

Two runs look for the rest at ss_cold. The schematic core gives a crossover difference of 0.9 ps
and a charge skew of -3.0 ps (deficits 131 and 134 ps), so the extracted core's remainder comes
with its wiring. A copy of the bench with 200 pF on vndac in place of 25 fF, which keeps the sinks'
gate still, gave the same -3.4 ps and -9.7 ps and settled in 1213 ps against 1309 ps, so the vndac
kicks are neither the crossover's cause nor most of the settling. Among the mirrored nets of tap 1
the extracted couplings now agree within 0.03 fF; the tail itself carries about 31 fF of wiring
(16.5 fF to VSS, 4.6 fF to tail 2, 4.6 fF to vndac, 3 fF to the pins), and the deficit after a
turn grows from 131 ps on the schematic to 278 to 287 ps extracted. The skew grows with the
deficit, so the next change is a shorter tail: each tap's tail dropped into the array under its
own switches, and the tails off neighbouring tracks.

## Sink unit

The unit's drain headroom limits how far its gm/I can fall. Single stacks at 2.5 uA against their
own diode voltage (hand-run DC sweep, schematic), current at 0.3 V of drain against its value at
the diode voltage:

| Bottom finger (top 8u/1u) | gm/I at tt | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1u/4u | 7.8 /V | -0.7 % | -0.8 % | -2.1 % |
| 1u/10u | 5.2 /V | -3.0 % | -0.9 % | -11.7 % |
| 2u/5u | 9.6 /V | -0.7 % | -1.2 % | -0.7 % |

The 1u/10u finger gave a unit sigma of 0.84 % over 30 mismatch samples at tt (schematic core), but
needs about 0.4 V of drain, so the mirror's units and the returns must be set for it together.

### Larger bottom finger

The unit was tried with a 1.4u/7u bottom finger (9.8 um2, gm/I 7.1 /V at tt against 7.8 /V) under
three top fingers, with the mirror's units following it. The compensation cells' sinks followed too,
with the top kept at 0.6 of the unit's width per finger. A DC Monte Carlo of 300 single stacks at tt
(schematic, drain at 0.5 V) gives 0.85 % unit sigma, against 1.52 % for the 1u/4u unit in the same
test.

A smaller top finger costs full scale at ss_cold. There the tap's switch source sits near 0.43 V,
below the mirror's diodes at about 0.51 V, so the sinks' output conductance shows directly in the
full scale. A DC run of the mirror with one tap held at 0.38 V (ss_cold, schematic) gives the
tap's current error for each unit:

| Unit (bottom, top) | Gate area a unit | Tap error at 0.38 V, ss_cold |
|---|---|---|
| 1u/4u, 8u/1u | 12 um2 | -0.38 % |
| 1.4u/7u, 4u/1u | 13.8 um2 | -1.20 % |
| 1.4u/7u, 8u/1u | 17.8 um2 | -0.52 % |
| 1.4u/7u, 10u/0.8u | 17.8 um2 | -0.43 % |

The dac bench moved further than these DC figures. The 4u/1u top took dac_full_scale from 1.71 % to
2.76 % at ss_cold, and the 8u/1u top to 2.01 %, so both missed the 2 % row. The 10u/0.8u top holds
it with 0.06 % to spare, at about 1.5 times the old gate area on vndac. The wider top adds drain
capacitance to the tail node, and settling is slower than with the old unit at every corner.

| dac bench, extracted core | fs_err_pct | cm_err_pct | clkq_ps | settle_ps | crossover_ps |
|---|---|---|---|---|---|
| tt, 1u/4u under 8u/1u | 0.20 | | | 1046 | 5.5 |
| ss_cold, 1u/4u under 8u/1u | 1.71 | 0.24 | 224.8 | 1260 | 9.3 |
| ff_hot, 1u/4u under 8u/1u | 0.96 | | | 619 | 5.6 |
| tt, 1.4u/7u under 4u/1u | 0.17 | 0.35 | 145 | 931 | 6.1 |
| ss_cold, 1.4u/7u under 4u/1u | 2.76 | 1.27 | 224.8 | 1126 | 11.2 |
| tt, 1.4u/7u under 8u/1u | 0.53 | 0.19 | 145 | 1145 | 5.1 |
| ss_cold, 1.4u/7u under 8u/1u | 2.01 | 0.54 | 224.8 | 1378 | 8.7 |
| tt, 1.4u/7u under 10u/0.8u | 0.64 | 0.21 | 145 | 1223 | 4.7 |
| ss_cold, 1.4u/7u under 10u/0.8u | 1.94 | 0.47 | 224.8 | 1468 | 8.3 |
| ff_hot, 1.4u/7u under 10u/0.8u | 0.18 | 0.20 | 100.3 | 732 | 5.1 |

These come from `signoff sim signoff/firdac.toml dac --corner CORNER --samples 0`, each unit with its
own redrawn array. The 4u/1u and 8u/1u units were not run at ff_hot. The dacref bench has not been
rerun, and the boost branches, sized against the old va, are unchanged.

Over 30 mismatch samples at tt (dac bench, extracted core, `signoff sim signoff/firdac.toml dac
--corner tt --samples 30 -j 2`) unit_dev_pct has a sigma of 0.97 % (mean -0.09 %), against 1.59 %
for the 1u/4u unit, so dac_tap_mismatch holds with little margin. It sits above the 0.85 % of the DC
Monte Carlo. A longer bottom finger would lower the sigma but raises the diode voltage, and with it
the full-scale error at ss_cold.

The three tries, with the switch pair at each unit (0.77 % over 30 samples, extracted, in
doc/notes/dac_cell.md) and the 1u/10u finger above, are the recorded attempts at dac_tap_mismatch.
The core keeps the 1u/4u unit. The 10u/0.8u top meets the row, but it leaves 0.06 % of the locked
full-scale row at ss_cold, slows settling by 17 % at every corner and puts 1.5 times the gate area
on vndac, whose leakage sets the filtered line's resistance. A single-bit FIR DAC turns a unit's
error into a small change of the taps' weights, which stays linear, while settling and full scale
are the rows that bind. The next change is to bring the mirror's diodes to the sinks' drain
voltage (a replica of the tap switch over the vndac diode, and the cascoded PMOS diode and copy of
the filtered line's rework), so that a larger bottom finger under a short top finger keeps its full
scale at ss_cold.

The filtered line's rework built the cascoded PMOS diode and copy; the replica of the tap switch
is not built, and the array still holds the 1u/4u unit. Its sigma over 30 samples was 1.62 % on
the dacunit bench in the clean-clone run of commit 3d07dad (1.61 % on the dac bench in the run
before), so the mirror's rework alone does not move it, as expected for a unit's own mismatch.
