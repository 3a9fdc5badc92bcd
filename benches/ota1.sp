ota1 loop gain under load

.include netlist/values.param
.include netlist/integ2.sp

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {0.55*vdd}
* the bias block, enabled, so that the ota currents are the corner's own
xbias vdd vbn vbp vcmbias vdd 0 bias

* trim code 100
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* driver at vcm
rsrcp vcm inp 50
csrcp inp 0 1p
rsrcn vcm inn 50
csrcn inn 0 1p

* integrator 1, wired as integ1 but with the ota inputs reachable, reset open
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
xdut gp gn x1p x1n vcmref vbn vbp vdd 0 ota1

* main dac, the drawn core with its taps static and its currents on, for the load on sp and sn
* the extracted core with its currents off found no operating point at ss_cold
vref rref 0 0.1
xrref rref rbot 0 rppd w={r_in_w} l={r_in_l} b=0
vrefm rbot 0 0
fref pref 0 vrefm 1
xpref pref pref vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
xpout iref pref vdd vdd sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
* the line filter's bypass open, as in conversion
xmir iref 0 0 vndac vpdac vdd 0 dac_mirror
* register held in its power-down state, the latches being bistable with the clock stopped
xcore 0 0 vdd vndac vpdac sp sn q1 q1b q2 q2b q3 q3b q4 q4b dout vdd 0 firdac

* loop break at the ota inputs
vbreakp gp sp dc 0 ac 0
vbreakn gn sn dc 0 ac 0 180
ibreak gn gp dc 0 ac 0
vcmref vcmref vcm dc 0 ac 0

* The inductors set the dc point as the reset would and are open at every analysed frequency.
lholdp sp x1n 1e9
lholdn sn x1p 1e9

* next stage
* Integrator 2 is held in reset because, without the modulator loop, its open integrator
* would rail. Reset keeps its summing nodes at vcm, which is the load that r_2 sees.
vrst2 rst2 0 {vdd}
xint2 x1p x1n x2p x2n rst2 t0 t1 t2 vcm vbn vbp vdd 0 integ2
xsum x1p x1n x2p x2n yp yn vdd 0 summer
cprep yp 0 20f
cpren yn 0 20f
xwire sp sn x1p x1n x2p x2n yp yn 0 0 0 0 0 0 0 0 0 0 0 vbn vbp vcm 0 0 0 0 0 0 0 wires

* copy of one finger of the ota2 tail at the same gate and drain voltages, for its vdsat
erepg repg 0 xint2.xota.vtail 0 1
erepd repd 0 xint2.xota.tail 0 1
xrep repd repg 0 0 sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* With the default 1 uV node tolerance the operating point fails at ss_cold with nan node
* voltages. A 10 uV tolerance lets source stepping finish.
.option vntol=1e-5

.control
op
let vdsat = @n.xrep.nsg13_lv_nmos[vdss]
let tailmv = 1000*(v(xint2.xota.tail) - vdsat)
echo "tail_mv = $&tailmv"

* differential loop, voltage injection
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5
ac dec 20 1k 10g
let vg = v(gp) - v(gn)
let tv = -(v(sp) - v(sn))/vg
let a = (v(x1p) - v(x1n))/vg
set vplot = $curplot

* differential loop, current injection
alter @vbreakp[acmag] = 0
alter @vbreakn[acmag] = 0
alter @ibreak[acmag] = 1
ac dec 20 1k 10g
let inet = i(vbreakn) - i(vbreakp)
let ti = -inet/(inet + 2)
let tv = {$vplot}.tv

* both injections combined (Middlebrook)
let t = (tv*ti - 1)/(tv + ti + 2)
let f = real(frequency)
let tmag = db(t)
let tph = 180*cph(t)/pi
let amag = db({$vplot}.a)
wrdata ota1_loopgain.txt tmag tph

* last falling 0 dB crossings, interpolated in log frequency
let pm = -1e30
let k = length(f) - 1
while k > 0
  if tmag[k-1] >= 0 & tmag[k] < 0
    let x = tmag[k-1]/(tmag[k-1] - tmag[k])
    let pm = 180 + tph[k-1] + x*(tph[k] - tph[k-1])
    break
  end
  let k = k - 1
end
let gbw = -1e30
let k = length(f) - 1
while k > 0
  if amag[k-1] >= 0 & amag[k] < 0
    let x = amag[k-1]/(amag[k-1] - amag[k])
    let gbw = 1e-6*f[k-1]*exp(x*ln(f[k]/f[k-1]))
    break
  end
  let k = k - 1
end
let gain = amag[0]
* cph unwraps from the lowest frequency, which can leave the margin a whole turn off
if pm > -1e29
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_deg = $&pm"
end
if gbw > -1e29
  echo "gbw_mhz = $&gbw"
end
echo "gain_db = $&gain"

* common-mode loop
* The cmfb loop closes inside the ota, so it is driven through its reference. With a purely
* differential cmfb amplifier cms/vcm = T/(1 + T). The result reads up to about 5 degrees
* above a break at the sense gate of a modified copy of the cell.
alter @ibreak[acmag] = 0
alter @vcmref[acmag] = 1
ac dec 20 1k 10g
let hs = v(xdut.cms)
let tc = hs/(1 - hs)
let tcmag = db(tc)
let tcph = 180*cph(tc)/pi
let cmpm = -1e30
let k = length(tcmag) - 1
while k > 0
  if tcmag[k-1] >= 0 & tcmag[k] < 0
    let x = tcmag[k-1]/(tcmag[k-1] - tcmag[k])
    let cmpm = 180 + tcph[k-1] + x*(tcph[k] - tcph[k-1])
    break
  end
  let k = k - 1
end

if cmpm > -1e29
  let cmpm = cmpm - 360*floor((cmpm + 180)/360)
  echo "cm_pm_deg = $&cmpm"
end
.endc
.end
