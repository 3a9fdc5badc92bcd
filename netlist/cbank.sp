.subckt cbank a b t0 t1 t2 VDD VSS sbase=20u sb0=5u sb1=7u sb2=10u

* fixed part
xbase a b cap_cmim w={sbase} l={sbase}

* trim bits
* Top plates face a (the summing node) and the switches face b (the OTA output), so that
* bottom-plate and switch capacitance load the driven node instead of the virtual ground,
* where it would lower the feedback factor and add switch charge and leakage.
xcap0 a k0 cap_cmim w={sb0} l={sb0}
xcap1 a k1 cap_cmim w={sb1} l={sb1}
xcap2 a k2 cap_cmim w={sb2} l={sb2}

* bit switches
* The nmos is l=0.5u because at minimum length its threshold is so high that at vcm, 1.08 V
* and -40 C it conducts about twenty times less.
xsn0 k0 t0 b VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ about 4 kohm at ss_cold
xsp0 k0 t0b b VDD sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsn1 k1 t1 b VSS sg13_lv_nmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsp1 k1 t1b b VDD sg13_lv_pmos w=8u l=0.3u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xsn2 k2 t2 b VSS sg13_lv_nmos w=16u l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u $ about 1 kohm at ss_cold, ron c under 0.4 ns with the largest bit
xsp2 k2 t2b b VDD sg13_lv_pmos w=16u l=0.3u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* bit inverters
xin0 t0b t0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip0 t0b t0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin1 t1b t1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip1 t1b t1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xin2 t2b t2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xip2 t2b t2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends cbank
