supply rising with pd held low
.include netlist/values.param
.include netlist/integ1.sp
.include netlist/integ2.sp
.include netlist/comparator.sp
.include netlist/sequencer.sp
.include netlist/essfir.sp
.option reltol=1e-3

.param tclk=7.8125n tramp=20n
.csparam vsupply={vdd} tup={tramp}

vdd vdd 0 pwl(0 0 {tramp} {vdd})

* driver at +0.25 of full scale, following vcm
cvcm vcm 0 2p
rdrv vcm vcmf 10k
cdrv vcmf 0 1p
bdp dp 0 v=v(vcmf)+0.0625
bdn dn 0 v=v(vcmf)-0.0625
rdp dp inp 50
rdn dn inn 50
cinp inp 0 1p
cinn inn 0 1p

vclk clks 0 pulse(0 {vdd} {tramp+6n} 100p 100p {tclk/2-100p} {tclk})
rclk clks clk 50
vpd pds 0 0
rpd pds pd 50

* system reference as in the loop bench
vsrc vsrc 0 pwl(0 0 {tramp} {vdd})
vrefv rtop 0 0.1
xrref rtop rbot 0 rppd w={r_in_w} l={r_in_l} b=0
vrefm rbot 0 0
fref pref 0 vrefm 1
xpref pref pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
xpout irefs pref vsrc vsrc sg13_lv_pmos w=20u l=2u ng=2 as=10p ad=10p ps=24u pd=24u
viref irefs iref 0

vt0 t0 0 {vdd}
vt1 t1 0 {vdd}
vt2 t2 0 0
xdut inp inn vcm clk pd iref t0 t1 t2 dout ready vdd 0 essfir
cdout dout 0 100f
cready ready 0 20f

.control
set num_threads=1
save v(ready) v(xdut.bias_en) v(xdut.por)
tran 50p 480n 0 50p uic
let vh = vsupply/2

* first rises, bias_en only once the supply is up
let tready = -1
let tbias = -1
meas tran tready when v(ready)=$&vh rise=1 > /dev/null
meas tran tbias when v(xdut.bias_en)=$&vh rise=1 from=$&tup > /dev/null
if tready > 0 & tbias > 0
  let ready_ns = 1e9*tready
  let bias_en_ns = 1e9*tbias
  let hold_ns = ready_ns - bias_en_ns
  echo "ready_ns = $&ready_ns"
  echo "bias_en_ns = $&bias_en_ns"
  echo "hold_ns = $&hold_ns"
end
.endc
.end
