.subckt integ2 x1p x1n x2p x2n rst t0 t1 t2 vcm vbn vbp VDD VSS

* input resistors
xr2p x1p s2p VSS rppd w={r_2_w} l={r_2_l} b=0
xr2n x1n s2n VSS rppd w={r_2_w} l={r_2_l} b=0

xota s2p s2n x2p x2n vcm vbn vbp VDD VSS ota2

* integrating capacitors
xc2p s2p x2n t0 t1 t2 VDD VSS cbank sbase={c2_base_s} sb0={c2_b0_s} sb1={c2_b1_s} sb2={c2_b2_s}
xc2n s2n x2p t0 t1 t2 VDD VSS cbank sbase={c2_base_s} sb0={c2_b0_s} sb1={c2_b1_s} sb2={c2_b2_s}

* reset, high shorts each bank
xrnp s2p rst x2n VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.5 kohm at tt, 4 kohm at ss_cold
xrpp s2p rstb x2n VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnn s2n rst x2p VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpn s2n rstb x2p VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrin rstb rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrip rstb rst VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends integ2
