.subckt poweron por VDD VSS

* slow charge of a from the supply
* a 20 ns supply ramp leaves por high until 36 ns at every corner, before the benches release pd
* at 50 ns. a ramp slower than about 300 ns lets a follow VDD, so por then peaks under 0.8 V.
xcharge a VSS VDD VDD sg13_lv_pmos w=0.15u l=8u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u
xcap VSS a VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 4 um2 of gate, about 40 fF

* detector, por high while a is low
xi1n ab a VSS VSS sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, for little crowbar current while a passes the threshold
xi1p ab a VDD VDD sg13_lv_pmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2n abb ab VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xi2p abb ab VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3n por abb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xi3p por abb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends
