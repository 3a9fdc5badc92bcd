* fir dac statics and walking one, read from the deck's transient. the deck sets tones and tzeros
* (all taps one way, then the other, each settled), walk (the falling edge at which the single one
* enters tap 1, on the slow clock) and tfirst, period and slow.
.control
let ip = i(vsp)
let in = i(vsn)
let idiff = ip - in
let icm = ip + in
let rp = (v(vcm) - v(sp))/i(vrinp)
let rn = (v(vcm) - v(sn))/i(vrinn)
let measured = 1
let statics = vector(8)
let k = 0
while k < 8
  let sample = 1
  if k = 0
    meas tran sample find rp at=$&tones > /dev/null
  end
  if k = 1
    meas tran sample find rn at=$&tzeros > /dev/null
  end
  if k = 2
    meas tran sample find ip at=$&tones > /dev/null
  end
  if k = 3
    meas tran sample find in at=$&tones > /dev/null
  end
  if k = 4
    meas tran sample find ip at=$&tzeros > /dev/null
  end
  if k = 5
    meas tran sample find in at=$&tzeros > /dev/null
  end
  if k = 6
    meas tran sample find icm at=$&tones > /dev/null
  end
  if k = 7
    meas tran sample find icm at=$&tzeros > /dev/null
  end
  if sample = 1
    let measured = 0
  end
  let statics[k] = sample
  let k = k + 1
end
let rin = (statics[0] + statics[1])/2
let ipones = statics[2]
let inones = statics[3]
let ipzeros = statics[4]
let inzeros = statics[5]
let ifs = ((ipones - inones) - (ipzeros - inzeros))/2
let idac = 0.5/rin

* walking one: q1..q4 high in turn from falling edge walk to walk + 4
* the summing-node swing at each change kicks vndac by a few mV, which takes tens of ns to fade,
* so a tap is read as its share of the sinks on both sides in its own period, times the static
* full scale. the returns are taken from the static states.
let iretp = -ipzeros
let iretn = -inones
let wall = ipones + iretp
let walked = 1
let weights = vector(4)
let k = 0
while k < 4
  let tread = tfirst + walk*period + (k + 1)*slow - 0.2n
  let tfrom = tread - 1n
  let ipwalk = 1
  let inwalk = 1
  meas tran ipwalk avg ip from=$&tfrom to=$&tread > /dev/null
  meas tran inwalk avg in from=$&tfrom to=$&tread > /dev/null
  if ipwalk = 1 | inwalk = 1
    let walked = 0
  end
  let share = (ipwalk + iretp)/(ipwalk + iretp + inwalk + iretn)
  let weights[k] = share*wall/(idac/4)
  let k = k + 1
end
if measured = 1 & walked = 1 & wall > 0
  let weight1 = weights[0]
  let weight2 = weights[1]
  let weight3 = weights[2]
  let weight4 = weights[3]
  echo "weight1 = $&weight1"
  echo "weight2 = $&weight2"
  echo "weight3 = $&weight3"
  echo "weight4 = $&weight4"

* a unit's sigma(I)/I from tap 1 against the mean of four: sqrt(5) for five units a tap, sqrt(4/3)
* for a deviation from a mean that contains it
  let unit_dev_pct = 100*(weight1/mean(weights) - 1)*sqrt(5*4/3)
  echo "unit_dev_pct = $&unit_dev_pct"
end
.endc
