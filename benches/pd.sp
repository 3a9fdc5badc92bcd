power-down current of the whole macro with the clock running
.include netlist/values.param
.include netlist/integ1.sp
.include netlist/integ2.sp
.include netlist/comparator.sp
.include netlist/sequencer.sp
.include netlist/essfir.sp
* reltol 1e-3 as in the loop deck: at 1e-4 the extracted core took four times the newton iterations
* a time point in power-down, and the run passed 30 minutes
.option reltol=1e-3

vdd vdd 0 {vdd}

cvcm vcm 0 2p
bdp dp 0 v=v(vcm)+0.0625
bdn dn 0 v=v(vcm)-0.0625
rdp dp inp 50
rdn dn inn 50
cinp inp 0 1p
cinn inn 0 1p

vclk clks 0 pulse(0 {vdd} 2n 100p 100p 3.80625n 7.8125n)
rclk clks clk 50
vpd pds 0 {vdd}
rpd pds pd 50

* system reference, 0.1 V over an rppd of R_in, through a pmos mirror with compliance to vdd
vsrc vsrc 0 {vdd}
vrefv rtop 0 0.1
xrref rtop rbot 0 rppd w={r_in_w} l={r_in_l} b=0
vrefm rbot 0 0
fref pref 0 vrefm 1
xpref pref pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
xpout irefs pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
viref irefs iref 0

vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
xdut inp inn vcm clk pd iref t0 t1 t2 dout ready vdd 0 essfir
cdout dout 0 100f
cready ready 0 20f

.control
op
let iop = -i(vdd) + i(viref)
tran 50p 300n
let itotal = -i(vdd) + i(viref)
meas tran itran avg itotal from=250n to=300n
let iop = op1.iop
if itran > iop
  let worst = itran
else
  let worst = iop
end
let idd_ua = worst * 1e6
let op_ua = iop * 1e6
let tran_ua = itran * 1e6
echo "idd_ua = $&idd_ua"
echo "op_ua = $&op_ua"
echo "tran_ua = $&tran_ua"
.endc
.end
