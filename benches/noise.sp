integrator 1 input-referred noise estimate, .noise with the clock stopped

.include netlist/values.param
.include netlist/integ2.sp

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {0.55*vdd}
xbias vdd vbn vbp vcmbias vdd 0 bias

* trim code 100
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* differential driver at vcm, 50 ohm and 1 pf a side
vin vd 0 dc 0 ac 1
edrvp dp vcm vd 0 0.5
edrvn dn vcm vd 0 -0.5
rsrcp dp inp 50
csrcp inp 0 1p
rsrcn dn inn 50
csrcn inn 0 1p

* integrator 1, reset open, b path returned to vcm
xrinp inp sp 0 rppd w={r_in_w} l={r_in_l} b=0
xrinn inn sn 0 rppd w={r_in_w} l={r_in_l} b=0
xc1p sp x1n t0 t1 t2 vdd 0 cbank sbase={c1_base_s} sb0={c1_b0_s} sb1={c1_b1_s} sb2={c1_b2_s}
xc1n sn x1p t0 t1 t2 vdd 0 cbank sbase={c1_base_s} sb0={c1_b0_s} sb1={c1_b1_s} sb2={c1_b2_s}
xrgp vcm sn 0 rppd w={r_g_w} l={r_g_l} b=0
xrgn vcm sp 0 rppd w={r_g_w} l={r_g_l} b=0
xrnp sp 0 x1n 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpp sp vdd x1n vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnn sn 0 x1p 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpn sn vdd x1p vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdut sp sn x1p x1n vcm vbn vbp vdd 0 ota1

* The inductors set the dc point as the reset would and are open at every analysed frequency.
lholdp sp x1n 1e9
lholdn sn x1p 1e9

* reference, 0.1 V across an rppd of R_in, mirrored into iref
* It stands in for the system's reference, so its noise is printed apart and left out of the estimate.
vref rref 0 0.1
xrref rref rbot 0 rppd w={r_in_w} l={r_in_l} b=0
vrefm rbot 0 0
fref pref 0 vrefm 1
xpref pref pref vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
xpout iref pref vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u

* main dac, the drawn core with its taps static and its currents on
* With the clock stopped all four taps sink on the same side, so the mirror's noise, which every tap
* shares, reaches the output in full. In the loop it is multiplied by the tap pattern instead.
* The register's pd pin is held high to choose its power-down state, because a stopped clock
* leaves the latches bistable.
* the line filter's bypass open, as in conversion
xmir iref 0 0 vndac vpdac vdd 0 dac_mirror
xcore 0 0 vdd vndac vpdac sp sn q1 q1b q2 q2b q3 q3b q4 q4b dout vdd 0 firdac

* next stage, integrator 2 held in reset
vrst2 rst2 0 {vdd}
xint2 x1p x1n x2p x2n rst2 t0 t1 t2 vcm vbn vbp vdd 0 integ2
xsum x1p x1n x2p x2n yp yn vdd 0 summer
cprep yp 0 20f
cpren yn 0 20f
xwire sp sn x1p x1n x2p x2n yp yn 0 0 0 0 0 0 0 0 0 0 0 vbn vbp vcm 0 0 0 0 0 0 0 wires

* KLU returns no noise data, so the solver is fixed here.
.option sparse
.option vntol=1e-5

.control
op
let cm = (v(x1p) + v(x1n))/2
let dm = v(x1p) - v(x1n)
echo "x1 common mode $&cm V, differential $&dm V"
if abs(cm - v(vcm)) > 0.1 | abs(dm) > 0.01
  set opbad
end

* 1 kHz lies below the first bin of the model's 2^15-sample record (3.9 kHz), so the flicker
* noise that the record resolves is all counted.
noise v(x1p,x1n) vin dec 20 1k 2meg 1

* device totals, squared
* Only the inoise totals of each device are used. In ngspice 45 the onoise total of a compact-model
* device shares its slot with the inoise of its first source, so both read wrong, and the device
* vectors are named with a trailing space.
let total = inoise_total^2
let rin = "inoise_total_n.xrinp.nr1 "^2 + "inoise_total_n.xrinn.nr1 "^2
let reference = "inoise_total_n.xrref.nr1 "^2 + "inoise_total_n.xpref.nsg13_lv_pmos "^2 + "inoise_total_n.xpout.nsg13_lv_pmos "^2
let others = "inoise_total_n.xrgp.nr1 "^2 + "inoise_total_n.xrgn.nr1 "^2 + inoise_total_rsrcp^2 + inoise_total_rsrcn^2

* ota1, by device name
let ota = 0
foreach dev xbiasdiode xcbiasdiode xpdbleed xtail xinp xinn xcascp xcascn xsinkp xsinkn xcmtaila xcmtailb xcmsense xcmref xsinkcasc xsinkdiode
  let ota = ota + "inoise_total_n.xdut.{$dev}.nsg13_lv_nmos "^2
end
foreach dev xbias xcbias xpdsense xpdhold xloadp xloadn xposp xposn xoutp xoutn xcmdiode xrefdiode xcmmirror
  let ota = ota + "inoise_total_n.xdut.{$dev}.nsg13_lv_pmos "^2
end
foreach dev xmidp xmidn xrzp xrzn xsensep xsensen xcmdeg
  let ota = ota + "inoise_total_n.xdut.{$dev}.nr1 "^2
end

* dac_mirror, by device name, with the line filter's rppd; its bypass is open as in conversion
let mirror = "inoise_total_n.xmir.xtimer.nr1 "^2
let mirror = mirror + "inoise_total_n.xmir.xtimer2.nr1 "^2
let mirror = mirror + "inoise_total_n.xmir.xrline.nr1 "^2
foreach dev xbcgn xbgpassn xbkick xbleg xblegc xblgn xblgoff xbndiodeb xbndiodet xbngoff xbngpass
+ xboost2n xboostn xbyp xbypdum xbypinvn xclampa xclampl xclampn xdiodeb xdiodet xgdn xgswn xinputb
+ xinputt xlegb xlegbb xlegbt xlegt xnor2na xnor2nb xnorna xnornb xpdinvn xsharp2n xsharpn xswitch
+ xtclear xtclear2
  let mirror = mirror + "inoise_total_n.xmir.{$dev}.nsg13_lv_nmos "^2
end
foreach dev xbccasc xbcd xbcdcasc xbcgoff xbcgp xbcopy xbdiode xbgoff xbgpass xblgp xboost2p xboostp
+ xbswdiode xbypinvp xccasc xcdcasc xcdiode xclampc xclampp xcopy xgdp xgswp xnor2pa xnor2pb xnorpa
+ xnorpb xpdinvp xpdiode xsharp2p xsharpp xtimercap xtimercap2
  let mirror = mirror + "inoise_total_n.xmir.{$dev}.nsg13_lv_pmos "^2
end

* The extracted core has no fixed device names, so the dac takes what is left. That remainder also
* holds the bias block and the next stage, under 0.3 uV together at tt, and any device added to
* ota1 or dac_mirror without being listed above.
let estimate = total - reference
let dac = estimate - rin - ota - others

if $?opbad
  echo "error: the operating point of integrator 1 is off, no estimate printed"
else
  let uv = 1e6*sqrt(estimate)
  echo "inband_noise_estimate_uv = $&uv"
  let uv = 1e6*sqrt(rin)
  echo "noise_rin_estimate_uv = $&uv"
  let uv = 1e6*sqrt(ota)
  echo "noise_ota_estimate_uv = $&uv"
  let uv = 1e6*sqrt(dac)
  echo "noise_dac_estimate_uv = $&uv"
  let uv = 1e6*sqrt(mirror)
  echo "noise_dac_mirror_estimate_uv = $&uv"
  let uv = 1e6*sqrt(reference)
  echo "noise_iref_estimate_uv = $&uv"
end
.endc
.end
