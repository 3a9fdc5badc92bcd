fir dac dynamic error: drawn core and reference mirror driven by a recorded bitstream
.include netlist/values.param
.include netlist/clkbuf.sp
.include netlist/dac_mirror.sp

* decisions change 1 ns after rising edge n and are taken at falling edge n
.param tclk=7.8125n tdclk=2n tc={tdclk+1n} tedge=0.1n
.include benches/dynerr_bits.inc
.csparam tstop={tdclk+tclk/2+periods*tclk+0.5n}

* the flip-flops leave a node held by off devices in every static clock state, so the operating
* point at ss_cold needs a path to ground on every node
.option rshunt=1e12

* reltol 1e-3 left the in-band charge error 84 dB under the tone against 1e-4 (with a 400 ps step
* limit, on an earlier core). With the one-stage gate drive a 400 ps limit stopped the ss_cold run
* 89 ns in with a time step too small at pd, so the limit is 100 ps.
.option reltol=1e-3

vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vcm vcm 0 {0.55*vdd}

* clock and power-down
vclk clks 0 pulse(0 {vdd} {tdclk} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vpd pds 0 0
rpd pds pd 50
xclkbuf clk pd ck vdd 0 clkbuf
* the comparator latch and the sequencer on the same clock
cck ck 0 60f

rbits cs c 50
xcore c ck pd vndac vpdac spc snc q1 q1b q2 q2b q3 q3b q4 q4b dout vddcore 0 firdac
cdout dout 0 100f
* tap lines run on to the compensation cells
cq1 q1 0 15f
cq1b q1b 0 15f
cq2 q2 0 15f
cq2b q2b 0 15f
cq3 q3 0 15f
cq3b q3b 0 15f
cq4 q4 0 15f
cq4b q4b 0 15f

* system reference: exactly 0.1 V over an rppd of R_in, folding back as the pin comes within 0.2 V
* of vdd
vref rref 0 0.1
xref rref rsense 0 rppd w={r_in_w} l={r_in_l} b=0
vrefsense rsense 0 0
bref vdd irefs i=i(vrefsense)*(1-exp(-(v(vdd)-v(irefs))/50m))
viref irefs iref 0

* bypass open, as during conversion
* the line filter's bypass open, as in conversion
xmirror iref pd 0 vndac vpdac vddcore 0 dac_mirror
cvndac vndac 0 25f
cvpdac vpdac 0 25f

* summing nodes held at vcm, ammeters at the core's pins
vsp vcm spc 0
vsn vcm snc 0

.control
save v(ck) v(q1) i(vsp) i(vsn)
tran 100p $&tstop 0 100p
let ck = v(ck)
let q1 = v(q1)
let isp = i(vsp)
let isn = i(vsn)
set wr_singlescale
set wr_vecnames
wrdata dynerr.txt ck q1 isp isn
.endc
.end
