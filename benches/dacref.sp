dac reference power-up: mirror, drawn core and compensation cells from power-down
.include netlist/values.param
.include netlist/clkbuf.sp
.include netlist/dac_mirror.sp
.include netlist/firdac.sp
.include netlist/cdac_cell.sp
.include netlist/summer.sp
.include netlist/wires.sp

* pd falls at trelease and the bypass opens 2050 ns later, past gated-clock edge 256 where the
* sequencer lets it go. 400 ns after the opening a 100 ns pd pulse empties the line, the bypass
* closing with it as the sequencer's does, and the wake that follows is the second case.
.param trelease=50n topen={trelease+2050n} tpulse={topen+400n} tstop={tpulse+100n+600n}
.csparam vsupply={vdd} release={trelease} open={topen} pulse={tpulse} stop={tstop}

* a path to ground on every node, because at ss_cold the power-down state stalled the time step
* at the open iref pin. 1e10 would draw enough through the nodes around the line to read as about
* 0.1 % of leakage drop at tt, five times the sinks' own.
.option rshunt=1e12

* separate supplies so that the core and mirror current can be read alone
vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vddcomp vddcomp 0 {vdd}
vcm vcm 0 {0.55*vdd}

* clock held low, so the taps keep the state that power-down left (q high) and only the reference moves
vclk clks 0 0
rclk clks clk 50
* the dc values are the settled state with pd low and the bypass closed, for the operating points
vpd pds 0 dc 0 pwl(0 {vdd} {trelease} {vdd} {trelease+100p} 0 {tpulse} 0 {tpulse+100p} {vdd}
+ {tpulse+100n} {vdd} {tpulse+100n+100p} 0)
rpd pds pd 50
vbyp bypass 0 dc {vdd} pwl(0 {vdd} {topen} {vdd} {topen+100p} 0 {tpulse} 0 {tpulse+100p} {vdd})
xclkbuf clk pd ck vdd 0 clkbuf

* decision held high, so every tap sinks from sp and yp
vc cs 0 {vdd}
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

xmir iref pd bypass vndac vpdac vddcore 0 dac_mirror
xcore c ck pd vndac vpdac sp sn q1 q1b q2 q2b q3 q3b q4 q4b dout vddcore 0 firdac
cdout dout 0 100f

xcdac1 yp yn q1 q1b vndac vpdac vddcomp 0 cdac_cell ratio={cdac_ratio1}
xcdac2 yp yn q2 q2b vndac vpdac vddcomp 0 cdac_cell ratio={cdac_ratio2}
xcdac3 yp yn q3 q3b vndac vpdac vddcomp 0 cdac_cell ratio={cdac_ratio3}
xcdac4 yp yn q4 q4b vndac vpdac vddcomp 0 cdac_cell ratio={cdac_ratio4}

* first integrator's inputs, R_in returned to vcm
xrinp sp rinp 0 rppd w={r_in_w} l={r_in_l} b=0
xrinn sn rinn 0 rppd w={r_in_w} l={r_in_l} b=0
vrinp vcm rinp 0
vrinn vcm rinn 0

* summer, integrator outputs held at vcm
xsum x1p x1n x2p x2n yp yn vdd 0 summer
vx1p vcm x1p 0
vx1n vcm x1n 0
vx2p vcm x2p 0
vx2n vcm x2n 0

xwire sp sn x1p x1n x2p x2n yp yn ck c 0 q1 q1b q2 q2b q3 q3b q4 q4b
+ 0 0 vcm vndac vpdac 0 0 dout 0 0 wires

.control
* the true final values: the operating point with pd low and the bypass closed, then open
op
let mainfinal = i(vrinp) - i(vrinn)
let compfinal = i(vx1p) + i(vx2p) - i(vx1n) - i(vx2n)
alter vbyp dc=0
op
let mainopen = i(vrinp) - i(vrinn)
alter vbyp dc=$&vsupply

save v(pd) v(vndac) v(vpdac) i(vrinp) i(vrinn) i(vx1p) i(vx1n) i(vx2p) i(vx2n) i(vddcore) i(viref)
* the time step held to 0.5 ns, since at tt the open iref pin stalled it during power-down
tran 1n $&stop 0 0.5n
let mainfinal = op1.mainfinal
let compfinal = op1.compfinal
let mainopen = op2.mainopen
let vh = 0.5*vsupply
let tend = stop

* main and compensation dac currents, differential, and the common mode
let imain = i(vrinp) - i(vrinn)
let icomp = i(vx1p) + i(vx2p) - i(vx1n) - i(vx2n)
let icm = i(vrinp) + i(vrinn)
let isupply = -i(vddcore) + i(viref)

let tpd = -1
let tpd2 = -1
meas tran tpd when v(pd)=$&vh fall=1 > /dev/null
meas tran tpd2 when v(pd)=$&vh fall=2 > /dev/null

* the last 100 ns before the opening, and 100 to 200 ns after it. the leakage drop creeps in with
* the filter's time constant, about 1.6 us, so under a tenth of it reaches the second window.
let tbefore = open - 100n
let tafter1 = open + 100n
let tafter2 = open + 200n
meas tran mainbefore avg imain from=$&tbefore to=$&open > /dev/null
meas tran mainafter avg imain from=$&tafter1 to=$&tafter2 > /dev/null
meas tran supplyfinal avg isupply from=$&tbefore to=$&open > /dev/null
meas tran mainlow min imain from=$&tbefore to=$&open > /dev/null
meas tran mainhigh max imain from=$&tbefore to=$&open > /dev/null
meas tran mainlow2 min imain from=$&tafter2 to=$&pulse > /dev/null
meas tran mainhigh2 max imain from=$&tafter2 to=$&pulse > /dev/null

let band = 0.01*mainfinal
let band10 = 0.1*mainfinal
let bandcomp = 0.01*compfinal
let bandcm = 0.01*mainfinal
let devmain = abs(imain - mainfinal)
let devcomp = abs(icomp - compfinal)
let devcm = abs(icm)
let tmain = -1
let tmain10 = -1
let tcomp = -1
let tcm = -1
let tmainp = -1
let tcompp = -1
meas tran tmain when devmain=$&band cross=last from=$&tpd to=$&open > /dev/null
meas tran tmain10 when devmain=$&band10 cross=last from=$&tpd to=$&open > /dev/null
meas tran tcomp when devcomp=$&bandcomp cross=last from=$&tpd to=$&open > /dev/null
meas tran tcm when devcm=$&bandcm cross=last from=$&tpd to=$&open > /dev/null
meas tran tmainp when devmain=$&band cross=last from=$&tpd2 to=$&tend > /dev/null
meas tran tcompp when devcomp=$&bandcomp cross=last from=$&tpd2 to=$&tend > /dev/null

let leak_pct = 100*abs(mainopen/mainfinal - 1)
echo "leak_pct = $&leak_pct"
if tpd > 0 & tmain > tpd & tcomp > tpd & tmain10 > tpd & mainhigh - mainlow < band
  let settle_main_ns = 1e9*(tmain - tpd)
  let settle_comp_ns = 1e9*(tcomp - tpd)
  let settle_ns = settle_main_ns
  if settle_comp_ns > settle_ns
    let settle_ns = settle_comp_ns
  end
  let settle10_ns = 1e9*(tmain10 - tpd)
  let main_ua = 1e6*mainfinal
  let comp_ua = 1e6*compfinal
  let core_mirror_ua = 1e6*supplyfinal
  echo "settle_ns = $&settle_ns"
  echo "settle_main_ns = $&settle_main_ns"
  echo "settle_comp_ns = $&settle_comp_ns"
  echo "settle10_ns = $&settle10_ns"
  echo "main_ua = $&main_ua"
  echo "comp_ua = $&comp_ua"
  echo "core_mirror_ua = $&core_mirror_ua"
  if tcm > tpd
    let settle_cm_ns = 1e9*(tcm - tpd)
    echo "settle_cm_ns = $&settle_cm_ns"
  end
  if mainhigh2 - mainlow2 < band
    let step_pct = 100*abs(mainafter - mainbefore)/mainfinal
    echo "step_pct = $&step_pct"
  end
end
if tpd2 > 0 & tmainp > tpd2 & tcompp > tpd2
  let pulse_settle_ns = 1e9*(tmainp - tpd2)
  let pulse_comp_ns = 1e9*(tcompp - tpd2)
  if pulse_comp_ns > pulse_settle_ns
    let pulse_settle_ns = pulse_comp_ns
  end
  echo "pulse_settle_ns = $&pulse_settle_ns"
end
.endc
.end
