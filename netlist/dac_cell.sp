.subckt dac_cell sp sn q qb vndac vpdac VDD VSS

* sink, 5 mirror units (1.25 iref)
xsinkb m vndac VSS VSS sg13_lv_nmos w=5u l=4u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; 20 um2, 0.5 % sigma per tap
xsinkt tail vndac m VSS sg13_lv_nmos w=40u l=1u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u

* steering pair
xswp sp gp tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; small, for little charge on the tail
xswn sn gn tail VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* switch drivers
* strong pull-up and weak pull-down put the crossing high, so the sink is never left without a path
xdrvpn gp qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvpp gp qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdrvnn gn q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvnp gn q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* returns, 25 fingers of 0.25 uA each side (0.625 iref)
xretp sp vpdac VDD VDD sg13_lv_pmos w=25u l=6u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u ; weak inversion, within 1 % down to 0.24 V across
xretn sn vpdac VDD VDD sg13_lv_pmos w=25u l=6u ng=25 as=4.9p ad=4.9p ps=35.8u pd=35.8u

.ends
