.subckt cdac_cell yp yn q qb vndac vpdac VDD VSS ratio=0.1

* finger counts follow ratio, 8*ratio sink fingers of half a mirror unit and 20*ratio return fingers
* a side. widths follow ratio exactly and counts are rounded, so a finger drifts from 1u by at most half
* a finger over the count. the weights follow the main taps within 2.5 % for ratio >= 0.25.
.param nn={max(1, floor(8*ratio+0.5))} np={max(1, floor(20*ratio+0.5))}
.param wb={8*ratio*1u} wt={8*ratio*4.8u} wr={20*ratio*1u}
.param jb={8*ratio*1u*0.36u} pb={2*(8*ratio*1u+nn*0.36u)}
.param jt={8*ratio*4.8u*0.36u} pt={2*(8*ratio*4.8u+nn*0.36u)}
.param jr={20*ratio*1u*0.36u} pr={2*(20*ratio*1u+np*0.36u)}

* sink, ratio*iref
* two bottom fingers in series halve the unit current, which doubles the finger count. the top at 0.6
* of the unit's width per finger centres the pair on the mirror.
xsinkb1 m1 vndac VSS VSS sg13_lv_nmos w={wb} l=4u ng={nn} as={jb} ad={jb} ps={pb} pd={pb}
xsinkb2 m2 vndac m1 VSS sg13_lv_nmos w={wb} l=4u ng={nn} as={jb} ad={jb} ps={pb} pd={pb}
xsinkt tail vndac m2 VSS sg13_lv_nmos w={wt} l=1u ng={nn} as={jt} ad={jt} ps={pt} pd={pt}

* steering pair
xswp yp gp tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xswn yn gn tail VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch drivers, crossing high
xdrvpn gp qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvpp gp qb VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
xdrvnn gn q VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xdrvnp gn q VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u

* returns, ratio*iref/2 each side
xretp yp vpdac VDD VDD sg13_lv_pmos w={wr} l=6u ng={np} as={jr} ad={jr} ps={pr} pd={pr}
xretn yn vpdac VDD VDD sg13_lv_pmos w={wr} l=6u ng={np} as={jr} ad={jr} ps={pr} pd={pr}

.ends
