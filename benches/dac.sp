fir dac: flip-flop chain, four main taps and the reference mirror into the input resistors
.include netlist/values.param
.include netlist/firchain.sp

.param tclk=7.8125n tdclk=2n
.csparam vsupply={vdd} period={tclk} tfirst={tdclk+tclk/2}

vdd vdd 0 {vdd}
vcm vcm 0 {0.55*vdd}

* clock, power-down held low so the run starts from a settled mirror
vclk clks 0 pulse(0 {vdd} {tdclk} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vpd pds 0 pulse(0 {vdd} 1 100p 100p 1 2)
rpd pds pd 50
xclkbuf clk pd ck vdd 0 clkbuf
* the comparator latch and the sequencer on the same clock
cck ck 0 60f

* decision pattern, changing 1 ns after each rising edge like the comparator output:
* 12 ones, 12 zeros, then alternating so that the summing nodes return to vcm
vpat cs1 0 pwl(0 0
+ {tdclk+1n+4*tclk} 0 {tdclk+1.1n+4*tclk} {vdd}
+ {tdclk+1n+16*tclk} {vdd} {tdclk+1.1n+16*tclk} 0)
valt cs cs1 pulse(0 {vdd} {tdclk+1n+28*tclk} 100p 100p {tclk-100p} {2*tclk})
rpat cs c 50

xchain c ck pd q1 q1b q2 q2b q3 q3b q4 q4b dout vdd 0 firchain
cdout dout 0 100f

* iref tracks 0.1 V / R_in like the system's V/R reference, and folds back as the pin comes within
* 0.2 V of VDD
vref rref 0 0.5
xref1 rref r1 0 rppd w={r_in_w} l={r_in_l} b=0
xref2 r1 r2 0 rppd w={r_in_w} l={r_in_l} b=0
xref3 r2 r3 0 rppd w={r_in_w} l={r_in_l} b=0
xref4 r3 r4 0 rppd w={r_in_w} l={r_in_l} b=0
xref5 r4 r5 0 rppd w={r_in_w} l={r_in_l} b=0
vrefsense r5 0 0
bref vdd irefpin i=i(vrefsense)*(1-exp(-(v(vdd)-v(irefpin))/50m))

xmirror irefpin pd vndac vpdac vdd 0 dac_mirror

* taps, each with its own ammeters
xtap1 sp1 sn1 q1 q1b vndac vpdac vdd 0 dac_cell
xtap2 sp2 sn2 q2 q2b vndac vpdac vdd 0 dac_cell
xtap3 sp3 sn3 q3 q3b vndac vpdac vdd 0 dac_cell
xtap4 sp4 sn4 q4 q4b vndac vpdac vdd 0 dac_cell
vsp1 sp sp1 0
vsn1 sn sn1 0
vsp2 sp sp2 0
vsn2 sn sn2 0
vsp3 sp sp3 0
vsn3 sn sn3 0
vsp4 sp sp4 0
vsn4 sn sn4 0

* first integrator's input node: R_in to the input held at vcm, plus the summing-node capacitance
xrinp sp rinp 0 rppd w={r_in_w} l={r_in_l} b=0
xrinn sn rinn 0 rppd w={r_in_w} l={r_in_l} b=0
vrinp vcm rinp 0
vrinn vcm rinn 0
csp sp 0 0.5p
csn sn 0 0.5p

.control
tran 20p 350n
let vh = 0.5*vsupply

* settled states: all taps high before falling edge 16, all low before edge 28
let tones = tfirst + 16*period - 0.3n
let tzeros = tfirst + 28*period - 0.3n
let itap1 = i(vsp1) - i(vsn1)
let itap2 = i(vsp2) - i(vsn2)
let itap3 = i(vsp3) - i(vsn3)
let itap4 = i(vsp4) - i(vsn4)
let idiff = i(vrinp) - i(vrinn)
let icm = i(vrinp) + i(vrinn)
let rp = (v(vcm) - v(sp))/i(vrinp)
let rn = (v(vcm) - v(sn))/i(vrinn)
meas tran rpones find rp at=$&tones > /dev/null
meas tran rnzeros find rn at=$&tzeros > /dev/null
meas tran dones find idiff at=$&tones > /dev/null
meas tran dzeros find idiff at=$&tzeros > /dev/null
meas tran cmones find icm at=$&tones > /dev/null
meas tran cmzeros find icm at=$&tzeros > /dev/null
meas tran a1 find itap1 at=$&tones > /dev/null
meas tran a2 find itap2 at=$&tones > /dev/null
meas tran a3 find itap3 at=$&tones > /dev/null
meas tran a4 find itap4 at=$&tones > /dev/null
meas tran b1 find itap1 at=$&tzeros > /dev/null
meas tran b2 find itap2 at=$&tzeros > /dev/null
meas tran b3 find itap3 at=$&tzeros > /dev/null
meas tran b4 find itap4 at=$&tzeros > /dev/null

let rin = (rpones + rnzeros)/2
let ifs = (dones - dzeros)/2
if ifs > 0
  let fs_err_pct = 100*abs(ifs*rin/0.5 - 1)
  echo "fs_err_pct = $&fs_err_pct"

  let span = vector(4)
  let span[0] = (a1 - b1)/2
  let span[1] = (a2 - b2)/2
  let span[2] = (a3 - b3)/2
  let span[3] = (a4 - b4)/2
  let tap_mismatch_pct = 100*vecmax(abs(span/mean(span) - 1))
  echo "tap_mismatch_pct = $&tap_mismatch_pct"

  let cm_err_pct = 100*abs(cmones)/ifs
  if abs(cmzeros) > abs(cmones)
    let cm_err_pct = 100*abs(cmzeros)/ifs
  end
  echo "cm_err_pct = $&cm_err_pct"
end

* single-tap steps in the balanced part: q1 rises after edge 40, falls after edge 41
let e40 = tfirst + 40*period - 1n
let e41 = tfirst + 41*period - 1n
let tck40 = -1
let tck41 = -1
let tq40 = -1
let tq41 = -1
meas tran tck40 when v(ck)=$&vh fall=1 from=$&e40 > /dev/null
meas tran tck41 when v(ck)=$&vh fall=1 from=$&e41 > /dev/null
meas tran tq40 when v(q1)=$&vh rise=1 from=$&tck40 > /dev/null
meas tran tq41 when v(q1)=$&vh fall=1 from=$&tck41 > /dev/null
if tck40 > 0 & tck41 > 0 & tq40 > 0 & tq41 > 0
  let clkq_ps = 1e12*(tq40 - tck40)
  if tq41 - tck41 > tq40 - tck40
    let clkq_ps = 1e12*(tq41 - tck41)
  end
  echo "clkq_ps = $&clkq_ps"

* settling of tap 1 within 1 % of its step, from q1 crossing half supply
  let tbefore = tck40 - 0.2n
  let tend40 = tck40 + period - 0.3n
  let tend41 = tck41 + period - 0.3n
  meas tran i40a find itap1 at=$&tbefore > /dev/null
  meas tran i40b find itap1 at=$&tend40 > /dev/null
  meas tran i41b find itap1 at=$&tend41 > /dev/null
  let band40 = 0.01*abs(i40b - i40a)
  let band41 = 0.01*abs(i41b - i40b)
  let dev40 = abs(itap1 - i40b)
  let dev41 = abs(itap1 - i41b)
  let ts40 = -1
  let ts41 = -1
  meas tran ts40 when dev40=$&band40 fall=last from=$&tq40 to=$&tend40 > /dev/null
  meas tran ts41 when dev41=$&band41 fall=last from=$&tq41 to=$&tend41 > /dev/null
  if ts40 > 0 & ts41 > 0
    let settle_ps = 1e12*(ts40 - tq40)
    if ts41 - tq41 > ts40 - tq40
      let settle_ps = 1e12*(ts41 - tq41)
    end
    echo "settle_ps = $&settle_ps"
  end
end
.endc
.end
