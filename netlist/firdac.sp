.subckt firdac c ck pd vndac vpdac sp sn q1 q1b q2 q2b q3 q3b q4 q4b dout VDD VSS

* tap registers, falling edge
xff1 c ck pd q1 q1b gp1 gn1 VDD VSS firdac_flop
xff2 q1 ck pd q2 q2b gp2 gn2 VDD VSS firdac_flop
xff3 q2 ck pd q3 q3b gp3 gn3 VDD VSS firdac_flop
xff4 q3 ck pd q4 q4b gp4 gn4 VDD VSS firdac_flop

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


.subckt firdac_flop d ck pd q qb gp gn VDD VSS

* local clock inverter
xckn ckb ck VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xckp ckb ck VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master, transparent while ck is high
xmpd m1 d VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmpc x ckb m1 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnc x ck m2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmnd m2 d VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmkn x m VSS VSS sg13_lv_nmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xmkp x m VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* equal inverters, so that m and mb hold alike against the slave gates' coupling
xmn m x VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmp m x VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xbn mb m VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbp mb m VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* switch gates, launched by the falling ck edge
* every clock device sits at its gate, so that a master changing while ck is high cannot join a held
* gate to the other one or to a precharged node. a shared clock pmos at vdd let gp discharge into gn
* through both data pmos while m and mb were low together.
xgckn1 ckg ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; own clock inverter, half at each end of the stage
xgckn2 ckg ck VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgckp1 ckg ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgckp2 ckg ck VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsppd stp mb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsppc gp ck stp VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xspnd stn m VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xspnc gn ck stn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsnpc gp ckg sbp VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnpd sbp mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak, keeps the crossing high
xsnnc gn ckg sbn VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsnnd sbn m VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* cross pair, holding the gates while ck is high
* the rising gate pulls the other one down through its cross nmos long before ckg arrives. with only
* the clocked pull-down both gates sat at vdd for about 100 ps, and the crossing instant then
* hung on millivolts.
xkpn gp gn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xkpp gp gn VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, the 4u pull-up wins
xknn gn gp VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xknp gn gp VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tap states, a clocked stage of their own so that the q lines do not load the switch gates
* clock devices at the outputs, as in the gate stage
xqppd qtp mb VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqppc q ck qtp VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqpnd qtn m VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqpnc qb ck qtn VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xqnpc q ckb qsp VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 3u, the falling q waits for ckb, so it gets the wider stack (254 ps at ss_cold with 2u)
xqnpd qsp mb VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqnnc qb ckb qsn VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqnnd qsn m VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xqkpn q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; a wider one holds the rising output back
xqkpp q qb VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xqknn qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xqknp qb q VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* power-down clamp
* ck is held low in power-down, so both output stages follow the master. x is tied low, which leaves
* gp and q high and gn low.
xpdx x pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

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
