.subckt preamp inp inn outp outn vbn VDD VSS

* input pair
xin1 outn inp tail VSS sg13_lv_nmos w=8u l=0.35u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; 3.3 mV pair offset for 20 fF of input capacitance
xin2 outp inn tail VSS sg13_lv_nmos w=8u l=0.35u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* tail
xtail tail vbn VSS VSS sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; 40 uA, four bias units

* loads
xload1 VDD outn VSS rppd w=1u l=77u b=0 ; 20 kohm, gain 4 to 6, output common mode VDD - 0.4 V for the latch pair
xload2 VDD outp VSS rppd w=1u l=77u b=0

.ends
