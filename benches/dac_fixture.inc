* fir dac fixture: supplies, the clock buffer, the drawn core with its tap lines, the system
* reference and mirror, ammeters and the first integrator's input nodes. the deck drives clkz
* (the clock), cs (the decisions) and hold (the summing nodes held at vcm above 0.5).

* the flip-flops leave a node held by off devices in every static clock state, so the operating
* point at ss_cold needs a path to ground on every node
.option rshunt=1e12

vdd vdd 0 {vdd}
vddcore vddcore 0 {vdd}
vcm vcm 0 {0.55*vdd}

rclk clkz clk 50
* power-down held low so the run starts from a settled mirror
vpd pds 0 0
rpd pds pd 50
xclkbuf clk pd ck vdd 0 clkbuf
* the comparator latch and the sequencer on the same clock
cck ck 0 60f

rpat cs c 50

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
* of vdd. the loop's pmos copy of it runs 1 to 2 % high at ff_hot, which the full-scale row must
* not judge.
vref rref 0 0.1
xref rref rsense 0 rppd w={r_in_w} l={r_in_l} b=0
vrefsense rsense 0 0
bref vdd irefs i=i(vrefsense)*(1-exp(-(v(vdd)-v(irefs))/50m))
viref irefs iref 0

* the line filter's bypass open, as in conversion
xmirror iref pd 0 vndac vpdac vddcore 0 dac_mirror
cvndac vndac 0 25f
cvpdac vpdac 0 25f

* ammeters at the core's pins, ahead of the summing-node pole
vsp sp spc 0
vsn sn snc 0

* first integrator's input node: R_in to the input held at vcm, plus the summing-node capacitance
xrinp sp rinp 0 rppd w={r_in_w} l={r_in_l} b=0
xrinn sn rinn 0 rppd w={r_in_w} l={r_in_l} b=0
vrinp vcm rinp 0
vrinn vcm rinn 0
csp sp 0 0.5p
csn sn 0 0.5p

shp sp vcm hold 0 holdswitch
shn sn vcm hold 0 holdswitch
.model holdswitch sw vt=0.5 vh=0.1 ron=1 roff=1e12
