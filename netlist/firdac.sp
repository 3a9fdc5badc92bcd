.subckt firdac c ck pd vndac vpdac sp sn q1 q1b q2 q2b q3 q3b q4 q4b dout VDD VSS

xpdinvn pdb pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdinvp pdb pd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tap registers, falling edge
xff1 c ck pd pdb q1 q1b gp1 gn1 VDD VSS firdac_flop
xff2 q1 ck pd pdb q2 q2b gp2 gn2 VDD VSS firdac_flop
xff3 q2 ck pd pdb q3 q3b gp3 gn3 VDD VSS firdac_flop
xff4 q3 ck pd pdb q4 q4b gp4 gn4 VDD VSS firdac_flop

* bitstream output
xdo1n dn q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdo1p dn q1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo2n dout dn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 100 fF off the macro
xdo2p dout dn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

* main taps
xtap1 sp sn gp1 gn1 vndac vpdac VDD VSS firdac_tap
xtap2 sp sn gp2 gn2 vndac vpdac VDD VSS firdac_tap
xtap3 sp sn gp3 gn3 vndac vpdac VDD VSS firdac_tap
xtap4 sp sn gp4 gn4 vndac vpdac VDD VSS firdac_tap

.ends firdac


.subckt firdac_flop d ck pd pdb q qb gp gn VDD VSS

* local clock inverter
* the n-type stages below evaluate on the rising edge of ckb, which is the falling edge of ck
xckinvn ckb ck VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xckinvp ckb ck VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* input stage, transparent while ck is high
xp1d n1 d VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xp1c x ckb n1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xn1d x d VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* precharged stage
* the clock device sits next to y, so that y falling does not couple x down through the x device
xp2c y ckb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xn2x n2 x VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; stack and output stage sized for 250 ps clk to q at 1.08 V, -40 C
xn2c y ckb n2 VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output stage, z holds while ck is high
xp3y z y VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xn3c z ckb n3 VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xn3y n3 y VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u

* power-down clamps
* ck is held low in power-down, which leaves only x and y able to float. x is tied low and y high, so z
* is driven low and q high.
xpdx x pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdy y pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* outputs
xqn q z VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqp q z VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xqbn qb q VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xqbp qb q VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch drivers
* strong pull-up and weak pull-down put the crossing high, so the sink is never left without a path
xdrvpn gp qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvpp gp qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvnn gn q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvnp gn q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends firdac_flop


.subckt firdac_tap sp sn gp gn vndac vpdac VDD VSS

* sink, five units of 2.5 uA, each its own stack so that it keeps its own mismatch
xu1 tail vndac VSS firdac_unit
xu2 tail vndac VSS firdac_unit
xu3 tail vndac VSS firdac_unit
xu4 tail vndac VSS firdac_unit
xu5 tail vndac VSS firdac_unit

* steering pair
xswp sp gp tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, for little charge on the tail
xswn sn gn tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* returns, 25 fingers of 0.25 uA each side, one device a side
xretp sp vpdac VDD VDD sg13_lv_pmos w=25u l=6u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u ; weak inversion, within 1 % down to 0.24 V across
xretn sn vpdac VDD VDD sg13_lv_pmos w=25u l=6u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u

.ends firdac_tap


.subckt firdac_unit d g VSS

* a 1u/4u bottom finger under an 8u/1u top finger, the mirror's unit
xb m g VSS VSS sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 4 um2 of gate, about 0.5 % sigma a unit
xt d g m VSS sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

.ends firdac_unit
