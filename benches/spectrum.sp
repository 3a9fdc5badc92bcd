whole macro converting a sine
* corner.inc, trim.inc and tone.inc are written into the run folder by the spectrum bench
.include corner.inc
.include trim.inc
.include ../netlist/values.param
.include ../netlist/integ1.sp
.include ../netlist/integ2.sp
.include ../netlist/comparator.sp
.include ../netlist/sequencer.sp
.include ../netlist/essfir.sp
.include tone.inc

.param tclk=7.8125n tramp=20n trelease=50n fullscale=0.5
.csparam release={trelease} stop={tstop}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* driver follows vcm, the sine rides on it
cvcm vcm 0 2p
rdrv vcm vcmf 10k
cdrv vcmf 0 1p
bdp dp 0 v=v(vcmf)+{amplitude*fullscale/2}*sin(2*pi*{ftone}*time)
bdn dn 0 v=v(vcmf)-{amplitude*fullscale/2}*sin(2*pi*{ftone}*time)
rdp dp inp 50
rdn dn inn 50
cinp inp 0 1p
cinn inn 0 1p

vclk clks 0 pulse(0 {vdd} {tramp+6n} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vpd pds 0 pwl(0 0 {tramp} {vdd} {trelease} {vdd} {trelease+0.1n} 0)
rpd pds pd 50

* system reference, as in the loop bench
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
save v(clk) v(dout) v(ready)
tran 50p $&stop 0 50p uic
let clk = v(clk)
let dout = v(dout)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata spectrum.txt clk dout ready
echo "release = $&release"
.endc
.end
