trim search on the ramps of both integrators
* corner.inc is written into the run folder by the loop and model benches
.include corner.inc
.include ../netlist/values.param
.include ../netlist/integ1.sp
.include ../netlist/integ2.sp

.param b0=0 b1=0 b2=0
.param level=0.05 trelease=400n
.csparam tmeasure={trelease+5n} span=30n input={level}

vdd vdd 0 {vdd}
ven bias_en 0 pwl(0 0 1n 0 1.1n {vdd})
xbias bias_en vbn vbp vcm vdd 0 bias

* driver follows vcm through its own common-mode settling
cvcm vcm 0 2p
rdrv vcm vcmf 10k
cdrv vcmf 0 1p
bdp dp 0 v=v(vcmf)+{level}
bdn dn 0 v=v(vcmf)-{level}
rdp dp inp 50
rdn dn inn 50
cinp inp 0 1p
cinn inn 0 1p

vrst rst 0 pwl(0 {vdd} {trelease} {vdd} {trelease+0.1n} 0)
vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
xint1 inp inn sp sn x1p x1n vcm vcm rst t0 t1 t2 vcm vbn vbp vdd 0 integ1

* second integrator from its own source, loaded by the summer and by r_g into a summing node at vcm
bd2p d2p 0 v=v(vcmf)+{level}
bd2n d2n 0 v=v(vcmf)-{level}
rd2p d2p in2p 50
rd2n d2n in2n 50
cin2p in2p 0 1p
cin2n in2n 0 1p
xint2 in2p in2n x2p x2n rst t0 t1 t2 vcm vbn vbp vdd 0 integ2
xsum in2p in2n x2p x2n yp yn vdd 0 summer
cyp yp 0 20f
cyn yn 0 20f
xrgp x2p vcm 0 rppd w={r_g_w} l={r_g_l} b=0
xrgn x2n vcm 0 rppd w={r_g_w} l={r_g_l} b=0

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n)
let tend = tmeasure + span + 5n
let code = 0
while code < 8
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4)
  alterparam b0 = $&bit0
  alterparam b1 = $&bit1
  alterparam b2 = $&bit2
  reset
  tran 0.1n $&tend 0 0.1n

* ramp rate of x1 for a known input, 1/(R_in C1) of the part
  let x1 = v(x1p) - v(x1n)
  let tb = tmeasure + span
  meas tran xa find x1 at=$&tmeasure
  meas tran xb find x1 at=$&tb
  let rate = (xb - xa)/(span*2*input)
  echo "rate $&code = $&rate"

* the same for x2, 1/(R_2 C2) of the part
  let x2 = v(x2p) - v(x2n)
  meas tran ya find x2 at=$&tmeasure
  meas tran yb find x2 at=$&tb
  let rate2 = (yb - ya)/(span*2*input)
  echo "rate2 $&code = $&rate2"
  let code = code + 1
end
.endc
.end
