comparator delay at 1 mV overdrive about its own trip point
.include netlist/comparator.sp
.include benches/comp_ramp.inc

.control
* 1 mV either side of the trip point that the ramp found, alternating every sample
if found > 0
  let vo = (tripup + tripdn)/2
  alterparam ramp=0
  alterparam voff=$&vo
  alterparam odrive=1m
  reset
  tran 10p 100n
  let ta = -1
  let tb = -1
  let cfa = -1
  let cfb = -1
  meas tran ta when v(ck)=$&vh rise=8 > /dev/null
  meas tran tb when v(ck)=$&vh rise=9 > /dev/null
  meas tran cfa when v(c)=$&vh cross=1 from=$&ta > /dev/null
  meas tran cfb when v(c)=$&vh cross=1 from=$&tb > /dev/null
  if ta > 0 & tb > 0 & cfa > 0 & cfb > 0
    let delay_ps = 1e12*(cfa - ta)
    if cfb - tb > cfa - ta
      let delay_ps = 1e12*(cfb - tb)
    end
    echo "delay_ps = $&delay_ps"
  end
end
.endc
.end
