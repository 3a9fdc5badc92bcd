fir dac: drawn core and reference mirror into the input resistors
.include netlist/values.param
.include netlist/clkbuf.sp
.include netlist/dac_mirror.sp

.param tclk=7.8125n tdclk=2n tslow=30n
.csparam vsupply={vdd} period={tclk} tfirst={tdclk+tclk/2} slow={tslow}
.param tzero={tdclk+42*tclk+5*tslow}
.csparam zero={tzero}
.csparam tstop={tzero+tclk/2+5*tclk+4n}

* the clock: the walking one runs on a slow clock, so that the summing nodes (5 ns) settle in each
* period, and the walking zero after it on the fast clock again
vclk clkf 0 pulse(0 {vdd} {tdclk} 100p 100p {tclk/2-100p} {tclk} 42)
vslow clks clkf pulse(0 {vdd} {tdclk+42*tclk} 100p 100p {tclk/2-100p} {tslow} 5)
vzero clkz clks pulse(0 {vdd} {tzero} 100p 100p {tclk/2-100p} {tclk} 5)

* decisions change 1 ns after rising edge n and are taken at falling edge n:
* 4..15 ones, 16..27 zeros, 28..37 alternating, zeros with a single one at 42, then ones from 47
* with a single zero at 51, where tap 1 turns back alone
.param tc={tdclk+1n}
vpat cs 0 pwl(0 0
+ {tc+4*tclk} 0 {tc+0.1n+4*tclk} {vdd} {tc+16*tclk} {vdd} {tc+0.1n+16*tclk} 0
+ {tc+28*tclk} 0 {tc+0.1n+28*tclk} {vdd} {tc+29*tclk} {vdd} {tc+0.1n+29*tclk} 0
+ {tc+30*tclk} 0 {tc+0.1n+30*tclk} {vdd} {tc+31*tclk} {vdd} {tc+0.1n+31*tclk} 0
+ {tc+32*tclk} 0 {tc+0.1n+32*tclk} {vdd} {tc+33*tclk} {vdd} {tc+0.1n+33*tclk} 0
+ {tc+34*tclk} 0 {tc+0.1n+34*tclk} {vdd} {tc+35*tclk} {vdd} {tc+0.1n+35*tclk} 0
+ {tc+36*tclk} 0 {tc+0.1n+36*tclk} {vdd} {tc+37*tclk} {vdd} {tc+0.1n+37*tclk} 0
+ {tc+42*tclk} 0 {tc+0.1n+42*tclk} {vdd} {tc+42*tclk+tslow} {vdd} {tc+0.1n+42*tclk+tslow} 0
+ {tzero+1n} 0 {tzero+1.1n} {vdd} {tzero+1n+4*tclk} {vdd} {tzero+1.1n+4*tclk} 0)

* the summing nodes are held at vcm from the alternating stretch on, as the first integrator holds
* them, because the core's 0.4 pF on each pin otherwise turns their motion into microamperes
.param thold={tdclk+tclk/2+28*tclk}
vhold hold 0 pwl(0 0 {thold} 0 {thold+0.1n} 1)

.include benches/dac_fixture.inc

.control
save v(vcm) v(sp) v(sn) v(ck) v(q1) v(q4) v(xcore.gp1) v(xcore.gn1) i(vsp) i(vsn) i(vrinp) i(vrinn) i(vddcore) i(vdd) i(viref)
tran 20p $&tstop
let vh = 0.5*vsupply

* full scale and common mode: all taps one way before falling edge 16, the other before edge 28,
* and the walking one from falling edge 42
let tones = tfirst + 16*period - 0.3n
let tzeros = tfirst + 28*period - 0.3n
let walk = 42
.endc
.include benches/dac_walk.inc
.control
if measured = 1 & ifs > 0
  let fs_err_pct = 100*abs(ifs/idac - 1)
  echo "fs_err_pct = $&fs_err_pct"
  let cm_err_pct = 100*abs(statics[6])/ifs
  if abs(statics[7]) > abs(statics[6])
    let cm_err_pct = 100*abs(statics[7])/ifs
  end
  echo "cm_err_pct = $&cm_err_pct"
end

* clock to q1 late in the alternating stretch: q1 rises at falling edge 36 and falls at 37
let e36 = tfirst + 36*period - 1n
let e37 = tfirst + 37*period - 1n
let tck36 = -1
let tck37 = -1
let tq36 = -1
let tq37 = -1
meas tran tck36 when v(ck)=$&vh fall=1 from=$&e36 > /dev/null
meas tran tck37 when v(ck)=$&vh fall=1 from=$&e37 > /dev/null
meas tran tq36 when v(q1)=$&vh rise=1 from=$&tck36 > /dev/null
meas tran tq37 when v(q1)=$&vh fall=1 from=$&tck37 > /dev/null
if tck36 > 0 & tck37 > 0 & tq36 > tck36 & tq37 > tck37
  let clkq_ps = 1e12*(tq36 - tck36)
  if tq37 - tck37 > tq36 - tck36
    let clkq_ps = 1e12*(tq37 - tck37)
  end
  echo "clkq_ps = $&clkq_ps"
end

* settling of a single tap: tap 1 stepping up as the walking one enters and tap 4 stepping down
* as it leaves, the only edges at which one tap moves alone, timed from its q crossing half supply
let tenter = tfirst + 42*period - 1n
let tleave = tfirst + 42*period + 4*slow - 1n
let tckenter = -1
let tckleave = -1
let tqenter = -1
let tqleave = -1
meas tran tckenter when v(ck)=$&vh fall=1 from=$&tenter > /dev/null
meas tran tckleave when v(ck)=$&vh fall=1 from=$&tleave > /dev/null
meas tran tqenter when v(q1)=$&vh rise=1 from=$&tckenter > /dev/null
meas tran tqleave when v(q4)=$&vh fall=1 from=$&tckleave > /dev/null
if tckenter > 0 & tckleave > 0 & tqenter > tckenter & tqleave > tckleave
  let band = 0.01*ifs/2
  let settled = 1
  let settles = vector(2)
  let k = 0
  while k < 2
    let tq = tqenter
    let tend = tckenter + slow - period/2 - 0.5n
    if k = 1
      let tq = tqleave
      let tend = tckleave + 4.5n
    end
    let ifinal = 1
    meas tran ifinal find idiff at=$&tend > /dev/null
    let deviation = abs(idiff - ifinal)
    let tsettle = -1
    meas tran tsettle when deviation=$&band fall=last from=$&tq to=$&tend > /dev/null
    let settles[k] = tsettle - tq
    if tsettle < tq | ifinal = 1
      let settled = 0
    end
    let k = k + 1
  end
  if settled = 1 & measured = 1 & band > 0
    let settle_ps = 1e12*vecmax(settles)
    echo "settle_ps = $&settle_ps"
  end
end

* crossover of tap 1 from its own falling ck edge, turning to sp at edge 42 and to sn at edge 51,
* each taken where the pin current passes half way between its levels before and after the edge.
* crossover_skew_ps is the instant for q rising (towards sp) less the instant for q falling.
let tcross = zero + period/2 + 4*period - 1n
let tckzero = -1
meas tran tckzero when v(ck)=$&vh fall=1 from=$&tcross > /dev/null
if tckenter > 0 & tckzero > 0
  let crossed = 1
  let crossings = vector(2)
  let k = 0
  while k < 2
    let tck = tckenter
    let tafter = tckenter + 5n
    if k = 1
      let tck = tckzero
      let tafter = zero + period/2 + 4*period + 2.5n
    end
    let tb1 = tck - 1n
    let tb2 = tck - 0.2n
    let ta1 = tafter - 0.5n
    let tlate = tck + 2n
    let ibefore = 1
    let iafter = 1
    meas tran ibefore avg idiff from=$&tb1 to=$&tb2 > /dev/null
    meas tran iafter avg idiff from=$&ta1 to=$&tafter > /dev/null
    let ihalf = (ibefore + iafter)/2
    let tx = -1
    meas tran tx when idiff=$&ihalf cross=last from=$&tck to=$&tlate > /dev/null
    if tx < tck | ibefore = 1 | iafter = 1 | abs(iafter - ibefore) < 10u
      let crossed = 0
    end
    let crossings[k] = tx - tck
    let k = k + 1
  end
  if crossed = 1
    let crossover_skew_ps = 1e12*(crossings[0] - crossings[1])
    let crossover_ps = abs(crossover_skew_ps)
    echo "crossover_ps = $&crossover_ps"
    echo "crossover_skew_ps = $&crossover_skew_ps"
  end
end

* rising edges of tap 1's switch gates, gp1 at edge 42 and gn1 at edge 51, each from its own ck edge
if tckenter > 0 & tckzero > 0
  let gpearly = tckenter + 2n
  let gnearly = tckzero + 2n
  let tgp = -1
  let tgn = -1
  meas tran tgp when v(xcore.gp1)=$&vh rise=1 from=$&tckenter to=$&gpearly > /dev/null
  meas tran tgn when v(xcore.gn1)=$&vh rise=1 from=$&tckzero to=$&gnearly > /dev/null
  if tgp > tckenter & tgn > tckzero
    let gp_rise_ps = 1e12*(tgp - tckenter)
    let gn_rise_ps = 1e12*(tgn - tckzero)
    let gate_skew_ps = gp_rise_ps - gn_rise_ps
    echo "gp_rise_ps = $&gp_rise_ps"
    echo "gn_rise_ps = $&gn_rise_ps"
    echo "gate_skew_ps = $&gate_skew_ps"
  end
end

* charge of tap 1 in the first fast period after each turn, as the time it falls short of a whole
* period at the tap's current. the level after is read 1 ns past that period, so that a slow tail
* counts as a deficit.
if tckenter > 0 & tckzero > 0
  let charged = 1
  let deficits = vector(2)
  let k = 0
  while k < 2
    let tck = tckenter
    if k = 1
      let tck = tckzero
    end
    let tb1 = tck - 1n
    let tb2 = tck - 0.2n
    let tperiod = tck + period
    let ta1 = tperiod + 1n
    let ta2 = tperiod + 2n
    let ibefore = 1
    let iafter = 1
    meas tran ibefore avg idiff from=$&tb1 to=$&tb2 > /dev/null
    meas tran iafter avg idiff from=$&ta1 to=$&ta2 > /dev/null
    if ibefore = 1 | iafter = 1 | abs(iafter - ibefore) < 10u
      let charged = 0
    else
      let share = (idiff - ibefore)/(iafter - ibefore)
      let delivered = 1
      meas tran delivered integ share from=$&tck to=$&tperiod > /dev/null
      if delivered = 1
        let charged = 0
      end
      let deficits[k] = period - delivered
    end
    let k = k + 1
  end
  if charged = 1
    let deficit_sp_ps = 1e12*deficits[0]
    let deficit_sn_ps = 1e12*deficits[1]
    let charge_skew_ps = deficit_sp_ps - deficit_sn_ps
    echo "deficit_sp_ps = $&deficit_sp_ps"
    echo "deficit_sn_ps = $&deficit_sn_ps"
    echo "charge_skew_ps = $&charge_skew_ps"
  end
end

* supply of the core and mirror over the alternating stretch, iref apart
let talt = tfirst + 28*period
let tstep = tfirst + 38*period
let icore = -i(vddcore)
let iclock = -i(vdd)
let corecurrent = 0
let clockcurrent = 0
let refcurrent = 0
meas tran corecurrent avg icore from=$&talt to=$&tstep > /dev/null
meas tran clockcurrent avg iclock from=$&talt to=$&tstep > /dev/null
meas tran refcurrent avg i(viref) from=$&talt to=$&tstep > /dev/null
if corecurrent > 0 & clockcurrent > 0 & refcurrent > 0
  let core_mirror_ua = 1e6*corecurrent
  let iref_ua = 1e6*refcurrent
  let clkbuf_ua = 1e6*clockcurrent
  echo "core_mirror_ua = $&core_mirror_ua"
  echo "iref_ua = $&iref_ua"
  echo "clkbuf_ua = $&clkbuf_ua"
end
.endc
.end
