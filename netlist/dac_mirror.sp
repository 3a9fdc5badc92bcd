.subckt dac_mirror iref pd vndac vpdac VDD VSS

xpdinvn pdb pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xpdinvp pdb pd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* series switch, opens the reference path in power-down
xswitch iref pdb va VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u ; 30 mV across at 1.08 V and -40 C, with its source near 0.5 V

* input diode, 4 units of 2.5 uA
* a unit is a 1u/4u bottom finger under an 8u/1u top finger on the same gate, the same stack as every
* dac sink. this self-cascode holds a copy within 0.5 % from 0.3 V to 0.8 V of drain, where a plain
* long device drifts 2 % per 100 mV.
xinputt va va ab VSS sg13_lv_nmos w=32u l=1u ng=4 as=8.48p ad=6.08p ps=50.12u pd=33.52u
xinputb ab va VSS VSS sg13_lv_nmos w=4u l=4u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 um2 a unit for 1 % matching per tap

* vpdac, 12 units into 120 pmos fingers of 0.25 uA
xlegt vpdac va lb VSS sg13_lv_nmos w=96u l=1u ng=12 as=20.64p ad=18.24p ps=117.2u pd=100.6u
xlegb lb va VSS VSS sg13_lv_nmos w=12u l=4u ng=12 as=2.58p ad=2.28p ps=19.16u pd=16.56u
xpdiode vpdac vpdac VDD VDD sg13_lv_pmos w=120u l=6u ng=120 as=23.1p ad=22.8p ps=168.2u pd=165.6u ; the return unit, 30 uA for speed at power-up

* vndac, a 20 uA copy into an 8-unit diode
* iref alone would take about 1 us to settle the dac gates after power-down. the copy costs up to
* 2.5 % of full scale at the fast corner, where vpdac and vndac sit furthest apart.
xcopy vndac vpdac VDD VDD sg13_lv_pmos w=80u l=6u ng=80 as=15.5p ad=15.2p ps=113u pd=110.4u
xdiodet vndac vndac db VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xdiodeb db vndac VSS VSS sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u

* power-down clamps
xclampa va pd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclampn vndac pd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclampp vpdac pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-up boost, about 130 ns after pd falls
* pdb charges dly through the rppd, and boost stays high until dly crosses the nor threshold. the
* timer draws only leakage once settled and in power-down.
xtimer pdb dly VSS rppd w=0.5u l=72u b=0
xtimercap VDD dly VDD VDD sg13_lv_pmos w=20u l=20u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
xnorpa nm pd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorpb start dly nm VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorna start pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnornb start dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsharpn boostb start VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsharpp boostb start VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboostn boost boostb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboostp boost boostb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* boost branches, five times the leg, pmos diode, copy and nmos diode
* each pair is one device type at one gate voltage in the same 3:2 ratio as the copy and the vndac
* diode, so vndac stays on va while boosted. short devices keep the added gate load small. the leg
* width sets the boosted vpdac, and was chosen so that vpdac lands within 2 mV of its final value
* once the pmos source switches open and their source charge has kicked it down.
xbleg bl va VSS VSS sg13_lv_nmos w=12.6u l=1u ng=3 as=3.02p ad=3.02p ps=18.2u pd=18.2u
xbswleg vpdac boost bl VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xbswdiode pds boostb VDD VDD sg13_lv_pmos w=50u l=0.13u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u
xbdiode vpdac vpdac pds VDD sg13_lv_pmos w=200u l=2u ng=40 as=38.75p ad=38.75p ps=220.5u pd=220.5u
xbswcopy cps boostb VDD VDD sg13_lv_pmos w=33.3u l=0.13u ng=7 as=7.04p ad=7.04p ps=41u pd=41u
xbcopy vndac vpdac cps VDD sg13_lv_pmos w=133.3u l=2u ng=27 as=26.07p ad=26.07p ps=148.8u pd=148.8u
xbswndiode bnd boost vndac VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=2.65p ad=2.65p ps=16.1u pd=16.1u
xbndiode bnd vndac VSS VSS sg13_lv_nmos w=8.9u l=1u ng=2 as=2.36p ad=2.36p ps=14.4u pd=14.4u

.ends
