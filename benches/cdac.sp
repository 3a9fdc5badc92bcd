compensation dac: tap weights and common mode into the summer
.include netlist/values.param
.include netlist/clkbuf.sp
.include netlist/dac_mirror.sp
.include netlist/firdac.sp
.include netlist/cdac_cell.sp
.include netlist/summer.sp
.include netlist/wires.sp

.param tclk=7.8125n tdclk=2n thold=200n
.csparam hold={thold} stop={5*thold}
.csparam ratio1={cdac_ratio1} ratio2={cdac_ratio2} ratio3={cdac_ratio3} ratio4={cdac_ratio4}

* the flip-flops leave a node held by off devices in every static clock state, so the operating
* point at ss_cold needs a path to ground on every node
.option rshunt=1e12

vdd vdd 0 {vdd}
vcm vcm 0 {0.55*vdd}

* four clock pulses to clear the taps, then one every 200 ns so that vndac settles from the
* kick of each change before a state is read
vclear clear 0 pulse(0 {vdd} {tdclk} 100p 100p {tclk/2-100p} {tclk} 4)
vstep clks clear pulse(0 {vdd} {thold} 100p 100p {tclk/2-100p} {thold} 4)
rclk clks clk 50
vpd pds 0 0
rpd pds pd 50
xclkbuf clk pd ck vdd 0 clkbuf

* walking one: the decision is 1 for the first slow pulse only, so q1..q4 are high one at a time
vc cs 0 pwl(0 0 {thold-2n} 0 {thold-1.9n} {vdd} {thold+5n} {vdd} {thold+5.1n} 0)
rc cs c 50

* system reference, 0.1 V over an rppd of R_in, through a pmos mirror with compliance to vdd
vsrc vsrc 0 {vdd}
vrefv rtop 0 0.1
xrref rtop rbot 0 rppd w={r_in_w} l={r_in_l} b=0
vrefm rbot 0 0
fref pref 0 vrefm 1
xpref pref pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
xpout irefs pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
viref irefs iref 0

* the line filter's bypass open, as in conversion
xmir iref pd 0 vndac vpdac vdd 0 dac_mirror
xcore c ck pd vndac vpdac sp sn q1 q1b q2 q2b q3 q3b q4 q4b dout vdd 0 firdac
cdout dout 0 100f
xrinp sp rinp 0 rppd w={r_in_w} l={r_in_l} b=0
xrinn sn rinn 0 rppd w={r_in_w} l={r_in_l} b=0
vrinp vcm rinp 0
vrinn vcm rinn 0

xcdac1 yp yn q1 q1b vndac vpdac vdd 0 cdac_cell ratio={cdac_ratio1}
xcdac2 yp yn q2 q2b vndac vpdac vdd 0 cdac_cell ratio={cdac_ratio2}
xcdac3 yp yn q3 q3b vndac vpdac vdd 0 cdac_cell ratio={cdac_ratio3}
xcdac4 yp yn q4 q4b vndac vpdac vdd 0 cdac_cell ratio={cdac_ratio4}

* summer, integrator outputs held at vcm
xsum x1p x1n x2p x2n yp yn vdd 0 summer
vx1p vcm x1p 0
vx1n vcm x1n 0
vx2p vcm x2p 0
vx2n vcm x2n 0

xwire sp sn x1p x1n x2p x2n yp yn ck c 0 q1 q1b q2 q2b q3 q3b q4 q4b
+ 0 0 vcm vndac vpdac 0 0 dout 0 0 wires

.control
save i(vx1p) i(vx1n) i(vx2p) i(vx2n) i(viref)
tran 100p $&stop
let idiff = i(vx1p) + i(vx2p) - i(vx1n) - i(vx2n)
let icm = i(vx1p) + i(vx2p) + i(vx1n) + i(vx2n)
let iref = i(viref)

* last 10 ns of each hold: all taps low, then q1 to q4 high in turn
let states = vector(5)
let commons = vector(5)
let measured = 1
let k = 0
while k < 5
  let dstate = 1
  let cstate = 1
  let tstop = (k + 1)*hold - 1n
  let tstart = tstop - 10n
  meas tran dstate avg idiff from=$&tstart to=$&tstop > /dev/null
  meas tran cstate avg icm from=$&tstart to=$&tstop > /dev/null
  if dstate = 1 | cstate = 1
    let measured = 0
  end
  let states[k] = dstate
  let commons[k] = cstate
  let k = k + 1
end
let ireference = 0
meas tran ireference avg iref from=$&tstart to=$&tstop > /dev/null

if measured = 1 & ireference > 0
  let ratios = vector(4)
  let ratios[0] = ratio1
  let ratios[1] = ratio2
  let ratios[2] = ratio3
  let ratios[3] = ratio4
  let errors = vector(4)
  let k = 0
  while k < 4
    let errors[k] = 100*((states[k+1] - states[0])/2/(ratios[k]*ireference) - 1)
    let k = k + 1
  end
  let weight1_err_pct = errors[0]
  let weight2_err_pct = errors[1]
  let weight3_err_pct = errors[2]
  let weight4_err_pct = errors[3]
  let weight_err_pct = vecmax(abs(errors))
  let cm_err_pct = 100*vecmax(abs(commons))/(4*mean(ratios)*ireference)
  let iref_ua = 1e6*ireference
  echo "weight_err_pct = $&weight_err_pct"
  echo "weight1_err_pct = $&weight1_err_pct"
  echo "weight2_err_pct = $&weight2_err_pct"
  echo "weight3_err_pct = $&weight3_err_pct"
  echo "weight4_err_pct = $&weight4_err_pct"
  echo "cm_err_pct = $&cm_err_pct"
  echo "iref_ua = $&iref_ua"
end
.endc
.end
