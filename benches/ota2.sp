ota2 loop gain under load

.include netlist/values.param
.include netlist/integ1.sp

* supplies and bias
vdd vdd 0 {vdd}
vcm vcm 0 {0.55*vdd}
* the bias block, enabled, so that the ota currents are the corner's own
xbias vdd vbn vbp vcmbias vdd 0 bias

* trim code 100
vt2 t2 0 {vdd}
vt1 t1 0 0
vt0 t0 0 0

* integrator 1 drives x1 and carries the b-path resistors from x2
vrst1 rst1 0 0
rsrcp vcm inp 50
csrcp inp 0 1p
rsrcn vcm inn 50
csrcn inn 0 1p
xint1 inp inn sp sn x1p x1n x2p x2n rst1 t0 t1 t2 vcm vbn vbp vdd 0 integ1
cdacp sp 0 50f
cdacn sn 0 50f

* The inductors set the dc point as the reset would and are open at every analysed frequency.
lhold1p sp x1n 1e9
lhold1n sn x1p 1e9
lhold2p s2p x2n 1e9
lhold2n s2n x2p 1e9

* integrator 2, wired as integ2 but with the ota inputs reachable, reset open
xr2p x1p s2p 0 rppd w={r_2_w} l={r_2_l} b=0
xr2n x1n s2n 0 rppd w={r_2_w} l={r_2_l} b=0
xc2p s2p x2n t0 t1 t2 vdd 0 cbank sbase={c2_base_s} sb0={c2_b0_s} sb1={c2_b1_s} sb2={c2_b2_s}
xc2n s2n x2p t0 t1 t2 vdd 0 cbank sbase={c2_base_s} sb0={c2_b0_s} sb1={c2_b1_s} sb2={c2_b2_s}
xrnp s2p 0 x2n 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpp s2p vdd x2n vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrnn s2n 0 x2p 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xrpn s2n vdd x2p vdd sg13_lv_pmos w=4u l=0.3u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xdut gp gn x2p x2n vcmref vbn vbp vdd 0 ota2

* loop break at the ota inputs
vbreakp gp s2p dc 0 ac 0
vbreakn gn s2n dc 0 ac 0 180
ibreak gn gp dc 0 ac 0
vcmref vcmref vcm dc 0 ac 0

* summer, loaded by the preamplifier and its latch-side load
xsum x1p x1n x2p x2n yp yn vdd 0 summer
xpre yp yn pdp pdn vbn vdd 0 preamp
cpdp pdp 0 20f
cpdn pdn 0 20f

* copy of the preamplifier tail at the same gate and drain voltages, for its vdsat
erepd repd 0 xpre.tail 0 1
erepg repg 0 xpre.vtail 0 1
xrep repd repg 0 0 sg13_lv_nmos w=128u l=1u ng=16 as=25.84p ad=24.32p ps=151.4u pd=133.6u

* A second copy measures the open-loop gain under the summer's resistive load. In the loop
* above, the b path through integrator 1 loads x2 at low frequency and hides the ota's own gain.
xgain gip gin gop gon vcm vbn vbp vdd 0 ota2
lgainp gon gip 1e9
lgainn gop gin 1e9
vgain gsp vcm dc 0 ac 0
cgainp gsp gip 1
egainn gsn vcm gsp vcm -1
cgainn gsn gin 1
xsumgain vcm vcm gop gon gyp gyn vdd 0 summer
xwire sp sn x1p x1n x2p x2n yp yn 0 0 0 0 0 0 0 0 0 0 0 vbn vbp vcm 0 0 0 0 0 0 0 wires

* With the default 1 uV node tolerance the operating point fails at ss_cold with nan node
* voltages. A 10 uV tolerance lets source stepping finish.
.option vntol=1e-5

.control
op
let vdsat = @n.xrep.nsg13_lv_nmos[vdss]
let tailmv = 1000*(v(xpre.tail) - vdsat)
echo "tail_mv = $&tailmv"

* differential loop, voltage injection
alter @vbreakp[acmag] = 0.5
alter @vbreakn[acmag] = 0.5
ac dec 20 1k 10g
let vg = v(gp) - v(gn)
let tv = -(v(s2p) - v(s2n))/vg
let a = (v(x2p) - v(x2n))/vg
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
wrdata ota2_loopgain.txt tmag tph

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
* cph unwraps from the lowest frequency, which can leave the margin a whole turn off
if pm > -1e29
  let pm = pm - 360*floor((pm + 180)/360)
  echo "pm_deg = $&pm"
end
if gbw > -1e29
  echo "gbw_mhz = $&gbw"
end

* open-loop gain of the copy at 1 kHz
alter @ibreak[acmag] = 0
alter @vgain[acmag] = 0.5
ac dec 20 1k 10g
let gain = db((v(gop) - v(gon))/(v(gip) - v(gin)))
let gain0 = gain[0]
echo "gain_db = $&gain0"
alter @vgain[acmag] = 0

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
