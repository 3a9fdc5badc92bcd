.subckt firchain c ck pd q1 q1b q2 q2b q3 q3b q4 q4b dout VDD VSS

* tap registers, falling edge
xtap1 c ck pd q1 q1b VDD VSS tspc_dff
xtap2 q1 ck pd q2 q2b VDD VSS tspc_dff
xtap3 q2 ck pd q3 q3b VDD VSS tspc_dff
xtap4 q3 ck pd q4 q4b VDD VSS tspc_dff

* bitstream output
xdo1n dn q1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xdo1p dn q1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdo2n dout dn VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u ; 100 fF off the macro
xdo2p dout dn VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u

.ends
