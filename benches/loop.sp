whole macro converting a DC input
* corner.inc and trim.inc are written into the run folder by the loop bench
.include corner.inc
.include trim.inc
.include ../netlist/values.param
.include ../netlist/integ1.sp
.include ../netlist/integ2.sp
.include ../netlist/comparator.sp
.include ../netlist/sequencer.sp
.include ../netlist/essfir.sp

* reltol 1e-3 halves the cpu time of reltol 1e-4 on this deck (500 ns at tt: 177 s against 342 s)
.option reltol=1e-3

.param tclk=7.8125n tramp=20n trelease=50n
.param level=0.25 fullscale=0.5
.csparam release={trelease} dc_input={level} tstop=1.6u

* supply ramp with pd high
* starting from zero with uic avoids an operating point of the power-down state, which failed at
* ss_cold
vdd vdd 0 pwl(0 0 {tramp} {vdd})

* driver follows vcm through its own common-mode settling
cvcm vcm 0 2p
rdrv vcm vcmf 10k
cdrv vcmf 0 1p
bdp dp 0 v=v(vcmf)+{level*fullscale/2}
bdn dn 0 v=v(vcmf)-{level*fullscale/2}
rdp dp inp 50
rdn dn inn 50
cinp inp 0 1p
cinn inn 0 1p

vclk clks 0 pulse(0 {vdd} {tramp+6n} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vpd pds 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+0.1n} 0)
rpd pds pd 50

* system reference: 0.1 V across an rppd of R_in, so that I_D R_in holds over the resistor
* corners, copied to the pin by a pmos mirror that cannot pull iref above vdd
vsrc vsrc 0 pwl(0 0 {tramp} {vdd})
vrefv rtop 0 0.1
xrref rtop rbot 0 rppd w={r_in_w} l={r_in_l} b=0
vrefm rbot 0 0
fref pref 0 vrefm 1
xpref pref pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
xpout irefs pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
viref irefs iref 0

vt0 t0 0 {b0*vdd}
vt1 t1 0 {b1*vdd}
vt2 t2 0 {b2*vdd}
xdut inp inn vcm clk pd iref t0 t1 t2 dout ready vdd 0 essfir
cdout dout 0 100f
cready ready 0 20f

.control
set num_threads=1
save v(clk) v(dout) v(ready) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) i(vdd) i(viref)
tran 50p $&tstop 0 50p uic
let clk = v(clk)
let dout = v(dout)
let ready = v(ready)
let x1p = v(xdut.x1p)
let x1n = v(xdut.x1n)
let x2p = v(xdut.x2p)
let x2n = v(xdut.x2n)
let idd = -i(vdd)
let iref = i(viref)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata loop.txt clk dout ready x1p x1n x2p x2n idd iref
echo "release = $&release"
echo "dc_input = $&dc_input"
.endc
.end
