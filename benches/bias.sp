bias start-up from the power-down state and from all nodes at zero

vsupply vdd 0 {vdd}
vsupply_pd vdd vdd_pd 0
vsupply_zero vdd vdd_zero 0

* enable edges
ven_pd en_pd_source 0 pulse(0 {vdd} 20n 100p 100p 1 2)
ren_pd en_pd_source en_pd 50
ven_zero en_zero_source 0 pulse(0 {vdd} 0 100p 100p 1 2)
ren_zero en_zero_source en_zero 50

xpd en_pd vbn_pd vbp_pd vcm_pd vdd_pd 0 bias
xzero en_zero vbn_zero vbp_zero vcm_zero vdd_zero 0 bias

* consumer gates, 20 nmos and 5 pmos interface units
vsink sink 0 0.6
xload_n_pd sink vbn_pd 0 0 sg13_lv_nmos w=40u l=1u ng=20 as=7.22p ad=7.6p ps=62.44u pd=47.6u
xload_p_pd sink vbp_pd vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=3.72p ad=3.72p ps=32.64u pd=32.64u
xload_n_zero sink vbn_zero 0 0 sg13_lv_nmos w=40u l=1u ng=20 as=7.22p ad=7.6p ps=62.44u pd=47.6u
xload_p_zero sink vbp_zero vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=3.72p ad=3.72p ps=32.64u pd=32.64u
cvcm_pd vcm_pd 0 2p
cvcm_zero vcm_zero 0 2p

* reference current probes
vprobe_pd probe_pd 0 0.6
xprobe_pd probe_pd vbn_pd 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
vprobe_zero probe_zero 0 0.6
xprobe_zero probe_zero vbn_zero 0 0 sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down state
.ic v(en_pd)=0 v(xpd.en_b)={vdd} v(xpd.pgate)={vdd} v(xpd.ngate)=0 v(vbn_pd)=0 v(vbp_pd)={vdd}
+ v(xpd.kick)=0 v(xpd.degen)=0 v(xpd.top)=0 v(vcm_pd)=0

* all nodes at zero
.ic v(en_zero)=0 v(xzero.en_b)=0 v(xzero.pgate)=0 v(xzero.ngate)=0 v(vbn_zero)=0 v(vbp_zero)=0
+ v(xzero.kick)=0 v(xzero.degen)=0 v(xzero.top)=0 v(vcm_zero)=0

.control
save v(vdd) v(en_pd) v(en_zero) v(vcm_pd) i(vsupply_pd) i(vprobe_pd) i(vprobe_zero)
tran 50p 420n

let iprobe_pd = -i(vprobe_pd)
let iprobe_zero = -i(vprobe_zero)
let idd = i(vsupply_pd)
let half = vecmax(v(vdd)) / 2

* sentinels, because a failed meas keeps the old value
let ten_pd = -1
let ten_zero = -1
let ifinal_pd = -1
let ifinal_zero = -1
let idd_off = -1
let idd_on = -1
let vcm_on = -1
meas tran ten_pd when v(en_pd)=$&half rise=1 > /dev/null
meas tran ten_zero when v(en_zero)=$&half rise=1 > /dev/null
meas tran ifinal_pd avg iprobe_pd from=380n to=420n > /dev/null
meas tran ifinal_zero avg iprobe_zero from=380n to=420n > /dev/null
meas tran idd_off avg idd from=10n to=19.5n > /dev/null
meas tran idd_on avg idd from=380n to=420n > /dev/null
meas tran vcm_on avg v(vcm_pd) from=380n to=420n > /dev/null

* settling time is the last sample outside the 10 % band
let late_pd = time * (abs(iprobe_pd - ifinal_pd) gt 0.1 * ifinal_pd)
let late_zero = time * (abs(iprobe_zero - ifinal_zero) gt 0.1 * ifinal_zero)
let start_ns = (vecmax(late_pd) - ten_pd) * 1e9
let start_zero_ns = (vecmax(late_zero) - ten_zero) * 1e9

* a copy stuck at zero current sits within 10 % of its own final value, so it gets no start time
if ten_pd > 0 & ifinal_pd > 1u & vecmax(late_pd) < 370n
  echo "start_ns = $&start_ns"
end
if ten_zero > 0 & ifinal_zero > 1u & vecmax(late_zero) < 370n
  echo "start_zero_ns = $&start_zero_ns"
end
if idd_off > -1
  let idd_pd_na = idd_off * 1e9
  echo "idd_pd_na = $&idd_pd_na"
end
if idd_on > -1
  let idd_ua = idd_on * 1e6
  echo "idd_ua = $&idd_ua"
end
if vcm_on > -1
  let vcm_mv = vcm_on * 1e3
  echo "vcm_mv = $&vcm_mv"
end
if ifinal_pd > -1
  let iref_ua = ifinal_pd * 1e6
  echo "iref_ua = $&iref_ua"
end
.endc

.end
