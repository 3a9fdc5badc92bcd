.subckt dac_mirror iref pd bypass vndac vpdac VDD VSS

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

* the sink path: a second leg of 8 units, 20 uA, into a self-cascoded pmos diode, and its 100 uA
* copy into the 40-unit vnd diode. the pmos units are small (12u/1.5u under 40u/0.5u a 20 uA) so
* that vpc, which carries every copy's gate, settles with a time constant near 25 ns. at 100 uA
* the diode settles the closed line (about 37 pF) with a time constant near 60 ns, where 20 uA took
* 250 ns, and its larger area and current lower its relative noise. the top finger, five times the bottom's w/l, holds the bottom at 0.12 to
* 0.18 V of source-drain, so the copy follows the diode within 0.5 % from vpc down to 0.25 V of
* drain at every corner, where the plain copy moved 6 %/V with vpdac - vndac. the bottoms sit in
* moderate inversion, gm/I near 10 /V against 25 for the old weak-inversion copy, which lowers their
* white and flicker noise for the same current. with an exact copy the dac bench read the full scale
* 0.4, 2.1 and 1.1 % low at tt, ss_cold and ff_hot (extracted core), so the copy is 1 % wide:
* 0.01, 1.84 and 1.65 % off then.
xlegbt vpc va lbb VSS sg13_lv_nmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u
xlegbb lbb va VSS VSS sg13_lv_nmos w=8u l=4u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u
xcdiode xd vpc VDD VDD sg13_lv_pmos w=12u l=1.5u ng=2 as=2.6p ad=2.6p ps=16u pd=16u
xcdcasc vpc vpc xd VDD sg13_lv_pmos w=40u l=0.5u ng=2 as=8.5p ad=8.5p ps=44u pd=44u
xcopy xc vpc VDD VDD sg13_lv_pmos w=60.6u l=1.5u ng=10 as=12.9p ad=12.9p ps=78.6u pd=78.6u ; 1 % wide, see above
xccasc vnd vpc xc VDD sg13_lv_pmos w=202u l=0.5u ng=10 as=42.9p ad=42.9p ps=222u pd=222u
xdiodet vnd vnd db VSS sg13_lv_nmos w=320u l=1u ng=40 as=72.8p ad=60.8p ps=418u pd=335u
xdiodeb db vnd VSS VSS sg13_lv_nmos w=40u l=4u ng=40 as=9.1p ad=7.6p ps=68.2u pd=55.2u

* filtered line: vnd through 50 kohm into 30 pF of mim, a 106 khz corner. the sinks' gates leak
* about 0.6 nA at tt and 5 nA at ff_hot (operating point), 0.25 mV across the rppd there, which
* moves the full scale by 0.16 %, under the 0.25 % allowed.
xrline vnd vndac VSS rppd w=0.5u l=98u b=0
xcline vndac VSS cap_cmim w=41u l=41u m=12

* bypass across the rppd, closed from pd through the release and the dc window, opened by the
* sequencer. 40u keeps the line within 10 mV of vnd while the boost charges it at ss_cold. its gate
* falls through a weak pull-down, so the channel drains into the diode side while it still
* conducts, and the dummy on the line, whose gate rises slowly after the switch is off, takes back
* the rest: without it the opening moved the full scale by -0.7, -0.9 and -1.1 % at ss_cold, tt
* and ff_hot, and 23.5u puts the three within 0.1 %.
xbypinvn bypb bypass VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbypinvp bypb bypass VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgswn gsw bypb VSS VSS sg13_lv_nmos w=0.15u l=2u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u ; slow fall, about 30 ns
xgswp gsw bypb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xgdn gd gsw VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xgdp gd gsw VDD VDD sg13_lv_pmos w=0.3u l=2u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u ; slow rise, after the switch is off
xbyp vnd gsw vndac VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=10.6p ad=7.6p ps=64.2u pd=43u
xbypdum vndac gd vndac VSS sg13_lv_nmos w=23.5u l=0.13u ng=5 as=6.2p ad=6.2p ps=38u pd=38u

* power-down clamps
xclampa va pd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclampn vnd pd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclampl vndac pd VSS VSS sg13_lv_nmos w=0.5u l=2u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, it leaks into the line
xclampc vpc pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclampp vpdac pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-up boosts. pdb charges dly through the rppd, and boost stays high until dly crosses the
* nor threshold, about 130 ns after pd falls; dly2 holds the line's boost to about 290 ns. pd
* empties both timers at once, so a pd pulse of any length restarts them. the timers draw only
* leakage once settled and in power-down.
xtimer pdb dly VSS rppd w=0.5u l=72u b=0
xtimercap VDD dly VDD VDD sg13_lv_pmos w=20u l=20u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
xtclear dly pd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorpa nm pd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorpb start dly nm VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnorna start pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnornb start dly VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsharpn boostb start VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsharpp boostb start VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboostn boost boostb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboostp boost boostb VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

xtimer2 pdb dly2 VSS rppd w=0.5u l=160u b=0
xtimercap2 VDD dly2 VDD VDD sg13_lv_pmos w=20u l=20u ng=4 as=4.55p ad=4.55p ps=26.8u pd=26.8u
xtclear2 dly2 pd VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2pa nm2 pd VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2pb start2 dly2 nm2 VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xnor2na start2 pd VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xnor2nb start2 dly2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsharp2n boost2b start2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsharp2p boost2b start2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboost2n boost2 boost2b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xboost2p boost2 boost2b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* vpdac's and vpc's boosts: plain legs, five and about four times their own, into five times the
* pmos diode and four copies of the self-cascoded one. the legs and vpc's copies are switched at
* their gates, which draw no current, so that their channel charge goes to their own gate nodes and
* not to va or vpc when the boost ends; drain switches on the legs pulled va down 8 mV then. the
* leg widths set the boosted vpdac and vpc.
xblgp blg boostb va VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xblgn blg boost va VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xblgoff blg boostb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbleg vpdac blg VSS VSS sg13_lv_nmos w=12.6u l=1u ng=3 as=3.02p ad=3.02p ps=18.2u pd=18.2u
xbswdiode pds boostb VDD VDD sg13_lv_pmos w=50u l=0.13u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u
xbdiode vpdac vpdac pds VDD sg13_lv_pmos w=200u l=2u ng=40 as=38.75p ad=38.75p ps=220.5u pd=220.5u
xblegc vpc blg VSS VSS sg13_lv_nmos w=11u l=1u ng=2 as=2.7p ad=2.7p ps=14.4u pd=14.4u
xbcgp bgc boostb vpc VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbcgn bgc boost vpc VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbcgoff bgc boost VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbcd bxd bgc VDD VDD sg13_lv_pmos w=48u l=1.5u ng=8 as=10.2p ad=10.2p ps=62u pd=62u
xbcdcasc vpc bgc bxd VDD sg13_lv_pmos w=160u l=0.5u ng=8 as=34p ad=34p ps=176u pd=176u

* the line's boost, four times the copy into four times the vnd diode, the same units, so the
* boosted line sits on the plain one's value at every corner. they are switched at their gates,
* which draw no current, so the switches are small; when the boost ends each gate is cut from its
* line and pulled off, and the devices' channel charge goes to their own gate nodes. drain switches
* put that charge on vpc, which kicked the line by about 6 %. the two gates swing the opposite
* ways, so their overlap charge into vnd partly cancels.
xbgpass bg boost2b vpc VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbgpassn bg boost2 vpc VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; the pmos alone is off at ss_cold
xbgoff bg boost2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbcopy bxc bg VDD VDD sg13_lv_pmos w=48u l=1.5u ng=8 as=10.2p ad=10.2p ps=62u pd=62u
xbccasc vnd bg bxc VDD sg13_lv_pmos w=160u l=0.5u ng=8 as=34p ad=34p ps=176u pd=176u
xbngpass bng boost2 vnd VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbngoff bng boost2b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xbndiodet vnd bng bndb VSS sg13_lv_nmos w=256u l=1u ng=32 as=58.2p ad=48.6p ps=334u pd=268u
xbndiodeb bndb bng VSS VSS sg13_lv_nmos w=32u l=4u ng=32 as=7.3p ad=6.1p ps=54.6u pd=44.2u
* the nmos diode's gate charge wins, about 85 fC down at tt; this channel, which forms from vnd as
* boost2b rises, gives about 75 fC back
xbkick vnd boost2b vnd VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=15.9p ad=15.9p ps=96.4u pd=96.4u

.ends
