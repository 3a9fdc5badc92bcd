fir dac unit mismatch: the walking one of the dac bench alone, for the mismatch samples
.include netlist/values.param
.include netlist/clkbuf.sp
.include netlist/dac_mirror.sp

* the dac bench's static stretches, shortened to 8 periods, and its walking one on the slow clock
* from edge 22; a run is about 300 ns where the dac bench's is 540. on three samples at tt the
* weights read 0.6 % under the dac bench's, its statics being less settled, and unit_dev_pct, their
* ratio, within 0.04 % of the dac bench's
.param tclk=7.8125n tdclk=2n tslow=30n
.csparam vsupply={vdd} period={tclk} tfirst={tdclk+tclk/2} slow={tslow}
.csparam tstop={tdclk+tclk/2+22*tclk+4*tslow+1n}

* the clock, slow from edge 22 so that the summing nodes settle in each period of the walking one
vclk clkf 0 pulse(0 {vdd} {tdclk} 100p 100p {tclk/2-100p} {tclk} 22)
vslow clkz clkf pulse(0 {vdd} {tdclk+22*tclk} 100p 100p {tclk/2-100p} {tslow} 4)

* decisions change 1 ns after rising edge n and are taken at falling edge n:
* 4..11 ones, 12..21 zeros, a single one at 22
.param tc={tdclk+1n}
vpat cs 0 pwl(0 0
+ {tc+4*tclk} 0 {tc+0.1n+4*tclk} {vdd} {tc+12*tclk} {vdd} {tc+0.1n+12*tclk} 0
+ {tc+22*tclk} 0 {tc+0.1n+22*tclk} {vdd} {tc+22*tclk+tslow} {vdd} {tc+0.1n+22*tclk+tslow} 0)

* the summing nodes held at vcm from edge 20, as the first integrator holds them
.param thold={tdclk+tclk/2+20*tclk}
vhold hold 0 pwl(0 0 {thold} 0 {thold+0.1n} 1)

.include benches/dac_fixture.inc

.control
save v(vcm) v(sp) v(sn) i(vsp) i(vsn) i(vrinp) i(vrinn)
tran 20p $&tstop
let tones = tfirst + 12*period - 0.3n
let tzeros = tfirst + 20*period - 0.3n
let walk = 22
.endc
.include benches/dac_walk.inc
.end
