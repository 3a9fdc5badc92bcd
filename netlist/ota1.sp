.subckt ota1 inp inn outp outn vcm vbn vbp VDD VSS

* local bias lines
xbias vtail vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA
xbiasdiode vtail vtail VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ an eighth of the vbn density, for a low tail vdsat
xcbias vcasc vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 10 uA
xcbiasdiode vcasc vcasc VSS VSS sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 0.16 to 0.24 V across the sinks over the corners

* power-down hold
* With vbp at VDD the loads would still copy the leakage of the pair into the output devices
* (0.1 to 0.15 uA per OTA at tt), so pdq then turns xpdhold on and holds mid at VDD.
xpdsense pdq vbp VDD VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds pdq within 20 mV of VDD while vbp is biased
xpdbleed pdq VDD VSS VSS sg13_lv_nmos w=0.15u l=20u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u $ weak pull-down, about 1 uA
xpdhold mid pdq VDD VDD sg13_lv_pmos w=0.5u l=1u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u

* input stage
xtail tail vtail VSS VSS sg13_lv_nmos w=128u l=1u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u $ 80 uA, 0.1 V in saturation at ss_cold
xinp dp inp tail VSS sg13_lv_nmos w=40u l=0.5u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u $ 40 uA each, wide for vgs headroom at ss_cold
xinn dn inn tail VSS sg13_lv_nmos w=40u l=0.5u ng=5 as=8.8p ad=8.8p ps=50.2u pd=50.2u
xloadp dp mid VDD VDD sg13_lv_pmos w=7.7u l=0.5u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u $ diodes for cm through mid, sources for dm, narrowed from 8u as the pair was widened
xloadn dn mid VDD VDD sg13_lv_pmos w=7.7u l=0.5u ng=2 as=2.618p ad=1.463p ps=16.76u pd=8.46u
xmidp dp mid VSS rhigh w=0.5u l=68u b=0 $ 200 kohm
xmidn dn mid VSS rhigh w=0.5u l=68u b=0
* The cross-coupled pair cancels 50 to 70 % of the first-stage conductance over the corners,
* which holds the gain above 50 dB hot at 1.08 V. Do not widen it further, because at 1.2u it
* cancels 85 to 90 % cold and the stage comes close to latching. The loads lost the width that
* the pair gained, so each first-stage node keeps 8.6u of PMOS and x1 keeps its common mode.
xposp dp dn VDD VDD sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u $ widened from 0.6u for gain hot at 1.08 V
xposn dn dp VDD VDD sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u

* output stage
xoutp outp dp VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u $ 8 times the load, 300 uA
xoutn outn dn VDD VDD sg13_lv_pmos w=64u l=0.5u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xcascp outp vcasc sinkp VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u $ cascode lifts the nmos output resistance
xcascn outn vcasc sinkn VSS sg13_lv_nmos w=40u l=0.5u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
xsinkp sinkp vsink VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u $ 10 times the diode, 300 uA
xsinkn sinkn vsink VSS VSS sg13_lv_nmos w=50u l=0.5u ng=10 as=11p ad=9.5p ps=64.4u pd=53.8u

* miller compensation
xccp dp zp cap_cmim w=17u l=17u $ 434 fF, about 300 MHz gbw
xccn dn zn cap_cmim w=17u l=17u
xrzp zp outp VSS rppd w=1u l=6u b=0 $ 1.6 kohm, left-half-plane zero near 300 MHz
xrzn zn outn VSS rppd w=1u l=6u b=0

* common-mode sense
xsensep outp cms VSS rhigh w=0.5u l=34u b=0 $ 100 kohm, a tenth of the load
xsensen outn cms VSS rhigh w=0.5u l=34u b=0
xcsp outp cms cap_cmim w=8u l=8u $ holds cms against the sense gate near the cm crossover
xcsn outn cms cap_cmim w=8u l=8u

* common-mode amplifier
* The sinks are the only devices under common-mode control, so with the input pair off the
* outputs are left to the loads and no state with both outputs at VSS can hold.
xcmtaila cma vtail VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u $ 10 uA
xcmtailb cmb vtail VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
xcmdeg cma cmb VSS rppd w=1u l=12u b=0 $ degeneration keeps the common-mode crossover near 30 MHz
xcmsense ca cms cma VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmref cb vcm cmb VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xcmdiode ca ca VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xrefdiode cb cb VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
xcmmirror vsink ca VDD VDD sg13_lv_pmos w=15u l=0.5u ng=3 as=3.6p ad=3.6p ps=21.44u pd=21.44u $ 30 uA
xsinkcasc vsink vcasc sinkd VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ holds the diode at the sink drain voltage
xsinkdiode sinkd vsink VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u

.ends ota1
