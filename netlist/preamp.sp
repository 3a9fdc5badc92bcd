.subckt preamp inp inn outp outn vbn VDD VSS

* input pair
xin1 outn inp tail VSS sg13_lv_nmos w=8u l=0.35u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 3.3 mV pair offset for 20 fF of input capacitance
xin2 outp inn tail VSS sg13_lv_nmos w=8u l=0.35u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* local tail line at a sixteenth of the vbn density
* A tail straight on vbn is only 7 mV into saturation at ss_cold. Copying 10 uA into a wider
* diode lowers the tail vdsat by about 60 mV, as in the OTAs.
xref pmir vbn VSS VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 10 uA
xpdiode pmir pmir VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpcopy vtail pmir VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xndiode vtail vtail VSS VSS sg13_lv_nmos w=32u l=1u ng=4 as=8.16p ad=6.08p ps=41.36u pd=33.04u

* tail
xtail tail vtail VSS VSS sg13_lv_nmos w=128u l=1u ng=16 as=25.84p ad=24.32p ps=151.4u pd=133.6u ; 40 uA

* loads
xload1 VDD outn VSS rppd w=1u l=77u b=0 ; 20 kohm, gain 4 to 6, output common mode VDD - 0.4 V for the latch pair
xload2 VDD outp VSS rppd w=1u l=77u b=0

.ends
