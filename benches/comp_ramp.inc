* comparator fixture: supply, bias, clock, the summer's source impedance and the drawn core's
* first flip-flop, then a slow ramp up and down that finds both trip points. comp.sp and
* compdelay.sp include it; the second reads tripup and tripdn from its control block.
.param tclk=7.8125n tdclk=2n
.param span=20m tstart=20n tramp=0.4u
.param ramp=1 voff=0 odrive=0
.csparam vsupply={vdd} period={tclk} t0={tstart} tr={tramp} span={span}

* reltol 1e-3 takes a run with the extracted core from over 200 s to 49 s at ss_cold, and moves
* offset, hysteresis and delay by under 1 uV, 1 uV and 0.2 ps
.option reltol=1e-3

vdd vdd 0 {vdd}
vcm vcm 0 {0.55*vdd}

* the bias block, enabled, so that the preamplifier current is the corner's own
xbias vdd vbn vbp vcmbias vdd 0 bias

* clock and power-down
vclk clks 0 pulse(0 {vdd} {tdclk} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vpd pds 0 pulse({vdd} 0 1n 100p 100p 1 2)
rpd pds pd 50
xclkbuf clk pd ck vdd 0 clkbuf
* the other clock pins of the macro: three more flip-flops and the sequencer
cck ck 0 100f

* differential input: a slow ramp up and down, then a square wave at offset +-odrive
vramp vd1 0 pwl(0 {-span*ramp} {tstart} {-span*ramp} {tstart+tramp} {span*ramp} {tstart+2*tramp} {-span*ramp})
vsquare vd vd1 pulse({voff-odrive} {voff+odrive} {tdclk+tclk/2} 100p 100p {tclk-100p} {2*tclk})
bsp sp0 0 v=v(vcm)+0.5*v(vd)
bsn sn0 0 v=v(vcm)-0.5*v(vd)
rsp sp0 sp1 50
rsn sn0 sn1 50
csp sp1 0 1p
csn sn1 0 1p

* summer source impedance
rsump sp1 inp 15k
rsumn sn1 inn 15k
cinp inp 0 30f
cinn inn 0 30f

xcmp inp inn ck c cb vbn vdd 0 comparator
* the drawn core's first flip-flop, with its taps off
xcore c ck pd 0 vdd vcm vcm q1 q1b q2 q2b q3 q3b q4 q4b dout vdd 0 firdac

.control
let vh = 0.5*vsupply
let step = 2*span*period/tr

* ramps
let tend = t0 + 2*tr
tran 100p $&tend
let vdiff = v(inp) - v(inn)
let tck0 = -1
let tup = -1
let tdn = -1
meas tran tck0 when v(ck)=$&vh rise=1 > /dev/null
meas tran tup when v(c)=$&vh rise=1 from=$&t0 > /dev/null
let tdown0 = t0 + tr
meas tran tdn when v(c)=$&vh fall=1 from=$&tdown0 > /dev/null
let found = 0
if tck0 > 0 & tup > 0 & tdn > 0
  let found = 1
  let sup = tck0 + floor((tup - tck0)/period)*period
  let sdn = tck0 + floor((tdn - tck0)/period)*period
  meas tran vup find vdiff at=$&sup > /dev/null
  meas tran vdn find vdiff at=$&sdn > /dev/null
  let tripup = vup - step/2
  let tripdn = vdn + step/2
  let offset_mv = 500*(tripup + tripdn)
  let hyst_mv = 1000*(tripup - tripdn)
  echo "offset_mv = $&offset_mv"
  echo "hyst_mv = $&hyst_mv"
end
.endc
