.subckt integ1 inp inn sp sn x1p x1n x2p x2n rst t0 t1 t2 vcm vbn vbp VDD VSS

* input resistors
xrinp inp sp VSS rppd w={r_in_w} l={r_in_l} b=0
xrinn inn sn VSS rppd w={r_in_w} l={r_in_l} b=0

xota sp sn x1p x1n vcm vbn vbp VDD VSS ota1

* integrating capacitors
xc1p sp x1n t0 t1 t2 VDD VSS cbank sbase={c1_base_s} sb0={c1_b0_s} sb1={c1_b1_s} sb2={c1_b2_s}
xc1n sn x1p t0 t1 t2 VDD VSS cbank sbase={c1_base_s} sb0={c1_b0_s} sb1={c1_b1_s} sb2={c1_b2_s}

* b path, crossed for negative feedback of x2
xrgp x2p sn VSS rppd w={r_g_w} l={r_g_l} b=0
xrgn x2n sp VSS rppd w={r_g_w} l={r_g_l} b=0

* reset, high shorts each bank
xrnp sp rst x1n VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 1.5 kohm at tt, 4 kohm at ss_cold
xrpp sp rstb x1n VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnn sn rst x1p VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpn sn rstb x1p VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrin rstb rst VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xrip rstb rst VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends integ1
