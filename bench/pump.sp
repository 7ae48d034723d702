Cascode gate pump start with the LO, from the settled bias
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/casc_bias.sp

* The bias has settled and the LO is stopped at the operating point, as at
* the end of every start-up case, and the LO starts through its sources'
* delay. 700 ns of LO cover the slowest start seen (about 530 ns at slow).
.param t_lo=10n tlo=0.5n t_end=710n

* supplies and enable
vvdd vdd_source 0 {vdd}
rvdd vdd_source vdd 1
vvddhv vddhv_source 0 {vddhv}
rvddhv vddhv_source vddhv 1
ven en_source 0 {vdd}
ren en_source en 1k

* quadrature LO through 100 ohm
vloip nloip 0 pulse(0 {vdd} {t_lo} 25p 25p {tlo/2-25p} {tlo})
vloin nloin 0 pulse(0 {vdd} {t_lo+tlo/2} 25p 25p {tlo/2-25p} {tlo})
vloqp nloqp 0 pulse(0 {vdd} {t_lo+tlo/4} 25p 25p {tlo/2-25p} {tlo})
vloqn nloqn 0 pulse(0 {vdd} {t_lo+3*tlo/4} 25p 25p {tlo/2-25p} {tlo})
rloip nloip loip 100
rloin nloin loin 100
rloqp nloqp loqp 100
rloqn nloqn loqn 100

* bias blocks as on the chip
xbias vdd vddhv 0 en ivcm icasc bias_core
vivcm ivcm ivcm_probe 0
xvcm vdd 0 ivcm_probe vcm vcm_ref
vicasc icasc_probe icasc 0
xcasc vdd vddhv 0 en icasc_probe vcm loip loin loqp loqn vcasc casc_bias

* mixer cascode gates, about 4 mm of hv gate width
xload 0 vcasc 0 0 sg13_hv_nmos w=4000u l=0.45u ng=400

.tran 0.1n {t_end} 0 5n

.control
set num_threads=1
save vcasc vddhv vivcm#branch vicasc#branch xcasc.pwip xcasc.pwin xcasc.pwqp xcasc.pwqn xcasc.nwt xcasc.nip xcasc.nin xcasc.nqp xcasc.nqn xcasc.nwprep xcasc.prep xcasc.bd xcasc.sd xcasc.g xcasc.vpump
* junction currents of the pump's MOS devices and isolated p-wells
save @n.xcasc.xnip.nsg13_lv_nmos[ijd] @n.xcasc.xnip.nsg13_lv_nmos[ijs] @n.xcasc.xnin.nsg13_lv_nmos[ijd] @n.xcasc.xnin.nsg13_lv_nmos[ijs] @n.xcasc.xnqp.nsg13_lv_nmos[ijd]
save @n.xcasc.xnqp.nsg13_lv_nmos[ijs] @n.xcasc.xnqn.nsg13_lv_nmos[ijd] @n.xcasc.xnqn.nsg13_lv_nmos[ijs] @n.xcasc.xsnip1.nsg13_lv_nmos[ijd] @n.xcasc.xsnip1.nsg13_lv_nmos[ijs]
save @n.xcasc.xsnip2.nsg13_lv_nmos[ijd] @n.xcasc.xsnip2.nsg13_lv_nmos[ijs] @n.xcasc.xsnin1.nsg13_lv_nmos[ijd] @n.xcasc.xsnin1.nsg13_lv_nmos[ijs] @n.xcasc.xsnin2.nsg13_lv_nmos[ijd]
save @n.xcasc.xsnin2.nsg13_lv_nmos[ijs] @n.xcasc.xsnqp1.nsg13_lv_nmos[ijd] @n.xcasc.xsnqp1.nsg13_lv_nmos[ijs] @n.xcasc.xsnqp2.nsg13_lv_nmos[ijd] @n.xcasc.xsnqp2.nsg13_lv_nmos[ijs]
save @n.xcasc.xsnqn1.nsg13_lv_nmos[ijd] @n.xcasc.xsnqn1.nsg13_lv_nmos[ijs] @n.xcasc.xsnqn2.nsg13_lv_nmos[ijd] @n.xcasc.xsnqn2.nsg13_lv_nmos[ijs] @n.xcasc.xpip.nsg13_lv_pmos[ijd]
save @n.xcasc.xpip.nsg13_lv_pmos[ijs] @n.xcasc.xpin.nsg13_lv_pmos[ijd] @n.xcasc.xpin.nsg13_lv_pmos[ijs] @n.xcasc.xpqp.nsg13_lv_pmos[ijd] @n.xcasc.xpqp.nsg13_lv_pmos[ijs]
save @n.xcasc.xpqn.nsg13_lv_pmos[ijd] @n.xcasc.xpqn.nsg13_lv_pmos[ijs] @n.xcasc.xsnwip.nsg13_lv_pmos[ijd] @n.xcasc.xsnwip.nsg13_lv_pmos[ijs] @n.xcasc.xsnwin.nsg13_lv_pmos[ijd]
save @n.xcasc.xsnwin.nsg13_lv_pmos[ijs] @n.xcasc.xsnwqp.nsg13_lv_pmos[ijd] @n.xcasc.xsnwqp.nsg13_lv_pmos[ijs] @n.xcasc.xsnwqn.nsg13_lv_pmos[ijd] @n.xcasc.xsnwqn.nsg13_lv_pmos[ijs]
save @n.xcasc.xsnwv.nsg13_hv_pmos[ijd] @n.xcasc.xsnwv.nsg13_hv_pmos[ijs] @n.xcasc.xprep.nsg13_hv_pmos[ijd] @n.xcasc.xprep.nsg13_hv_pmos[ijs] @n.xcasc.xsprep1.nsg13_hv_pmos[ijd]
save @n.xcasc.xsprep1.nsg13_hv_pmos[ijs] @n.xcasc.xsprep2.nsg13_hv_pmos[ijd] @n.xcasc.xsprep2.nsg13_hv_pmos[ijs] @n.xcasc.xboost.nsg13_hv_pmos[ijd] @n.xcasc.xboost.nsg13_hv_pmos[ijs]
save @n.xcasc.xsd.nsg13_hv_pmos[ijd] @n.xcasc.xsd.nsg13_hv_pmos[ijs] @n.xcasc.xsm.nsg13_hv_pmos[ijd] @n.xcasc.xsm.nsg13_hv_pmos[ijs] @n.xcasc.xbd.nsg13_hv_pmos[ijd] @n.xcasc.xbd.nsg13_hv_pmos[ijs]
save @n.xcasc.xfeedoff.nsg13_hv_pmos[ijd] @n.xcasc.xfeedoff.nsg13_hv_pmos[ijs] @n.xcasc.xdref.nsg13_hv_pmos[ijd] @n.xcasc.xdref.nsg13_hv_pmos[ijs] @n.xcasc.xdsen.nsg13_hv_pmos[ijd] @n.xcasc.xdsen.nsg13_hv_pmos[ijs] @d.xcasc.xisoip.xdpwdnw.dinner[id] @d.xcasc.xisoip.xdpwdnw.dinneredge[id] @d.xcasc.xisoin.xdpwdnw.dinner[id]
save @d.xcasc.xisoin.xdpwdnw.dinneredge[id] @d.xcasc.xisoqp.xdpwdnw.dinner[id] @d.xcasc.xisoqp.xdpwdnw.dinneredge[id] @d.xcasc.xisoqn.xdpwdnw.dinner[id] @d.xcasc.xisoqn.xdpwdnw.dinneredge[id]
run

* the bias must be up before the LO starts at t_lo
let lo_start = 10e-9
let index = vector(length(time))
let before_lo = time lt lo_start
let k_lo = vecmax(index * before_lo)
let ivcm_ua = 1e6 * vivcm#branch[k_lo]
let icasc_ua = 1e6 * vicasc#branch[k_lo]
let vcasc_unpumped = v(vcasc)[k_lo]
print ivcm_ua icasc_ua vcasc_unpumped

* first sample after the LO starts from which vcasc stays within 10 mV of
* its final value
let vc = v(vcasc)
let last = length(time) - 1
let vcasc_end = vc[last]
let away = (abs(vc - vcasc_end) gt 0.01) * (time ge lo_start)
let k = vecmax(index * away)
let settle_ns = 1e9 * (time[k] - lo_start)

* running level: still over the last 50 ns, with the stack feed in control
* and its headroom under vpump, and vpump lifted well above vddhv. A dead or
* stalled pump leaves vpump near vddhv, under the stack's level at slow and
* within 0.1 V of it at fast.
* The drift compares 10 ns means, because vcasc carries a few mV of ripple
* at twice the LO.
let t_end_run = time[last]
let t_a = t_end_run - 50e-9
let t_b = t_end_run - 40e-9
let t_c = t_end_run - 10e-9
meas tran vcasc_early avg v(vcasc) from=$&t_a to=$&t_b
meas tran vcasc_late avg v(vcasc) from=$&t_c to=$&t_end_run
let drift_mv = 1e3 * abs(vcasc_late - vcasc_early)
let tail = time ge (t_end_run - 2e-9)
let vpump_end = vecmin(v(xcasc.vpump) * tail + 100 * (1 - tail))
let feed_headroom_v = vpump_end - vcasc_late
let vpump_lift_v = vpump_end - v(vddhv)[last]
let pump_ns = settle_ns
if (drift_mv gt 2) | (feed_headroom_v lt 0.3) | (vpump_lift_v lt 0.5) | (ivcm_ua lt 20) | (ivcm_ua gt 200) | (icasc_ua lt 5)
  let pump_ns = 1e6
end
print vcasc_end vpump_end vpump_lift_v feed_headroom_v drift_mv settle_ns pump_ns

* forward bias of the pump's junctions: the switches' n+ into their p-wells
* and the p-wells into vddhv's isolating n-well, the transfer switches' p+
* into their shared n-well, xprep's p+ into its well, and the devices whose
* n-well is vpump or vddhv
define jmax(a, b) (a + b + abs(a - b)) / 2
let jn_ip = jmax(v(xcasc.pwip) - v(xcasc.nip), v(xcasc.pwip) - v(vddhv))
let jn_in = jmax(v(xcasc.pwin) - v(xcasc.nin), v(xcasc.pwin) - v(vddhv))
let jn_qp = jmax(v(xcasc.pwqp) - v(xcasc.nqp), v(xcasc.pwqp) - v(vddhv))
let jn_qn = jmax(v(xcasc.pwqn) - v(xcasc.nqn), v(xcasc.pwqn) - v(vddhv))
let jp_top = jmax(jmax(v(xcasc.nip), v(xcasc.nin)), jmax(v(xcasc.nqp), v(xcasc.nqn)))
let j_transfer = jmax(jp_top, v(xcasc.vpump)) - v(xcasc.nwt)
let j_prep = jmax(v(vddhv), v(xcasc.vpump)) - v(xcasc.nwprep)
let j_rails = jmax(jmax(jmax(v(xcasc.prep), v(xcasc.bd)), jmax(v(xcasc.sd), v(vcasc))) - v(xcasc.vpump), v(xcasc.g) - v(vddhv))
let j_charging = jmax(jmax(jn_ip, jn_in), jmax(jn_qp, jn_qn))
let j_all = jmax(jmax(j_charging, j_transfer), jmax(j_prep, j_rails))
let junction_charging_v = vecmax(j_charging)
let junction_transfer_v = vecmax(j_transfer)
let junction_prep_v = vecmax(j_prep)
let junction_rails_v = vecmax(j_rails)
let junction_v = vecmax(j_all)
print junction_charging_v junction_transfer_v junction_prep_v junction_rails_v junction_v

* after the first LO period, once every flying node has seen an edge
let after_first = time gt (lo_start + 2e-9)
let junction_running_v = vecmax(j_all * after_first - 10 * (1 - after_first))
print junction_running_v

* current through those junctions, forward and reverse, at its peak and
* as charge over the run
let jsum = 0 * time
let jsum = jsum + abs(@n.xcasc.xnip.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xnip.nsg13_lv_nmos[ijs]) + abs(@n.xcasc.xnin.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xnin.nsg13_lv_nmos[ijs])
let jsum = jsum + abs(@n.xcasc.xnqp.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xnqp.nsg13_lv_nmos[ijs]) + abs(@n.xcasc.xnqn.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xnqn.nsg13_lv_nmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsnip1.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnip1.nsg13_lv_nmos[ijs]) + abs(@n.xcasc.xsnip2.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnip2.nsg13_lv_nmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsnin1.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnin1.nsg13_lv_nmos[ijs]) + abs(@n.xcasc.xsnin2.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnin2.nsg13_lv_nmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsnqp1.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnqp1.nsg13_lv_nmos[ijs]) + abs(@n.xcasc.xsnqp2.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnqp2.nsg13_lv_nmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsnqn1.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnqn1.nsg13_lv_nmos[ijs]) + abs(@n.xcasc.xsnqn2.nsg13_lv_nmos[ijd]) + abs(@n.xcasc.xsnqn2.nsg13_lv_nmos[ijs])
let jsum = jsum + abs(@n.xcasc.xpip.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xpip.nsg13_lv_pmos[ijs]) + abs(@n.xcasc.xpin.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xpin.nsg13_lv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xpqp.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xpqp.nsg13_lv_pmos[ijs]) + abs(@n.xcasc.xpqn.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xpqn.nsg13_lv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsnwip.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xsnwip.nsg13_lv_pmos[ijs]) + abs(@n.xcasc.xsnwin.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xsnwin.nsg13_lv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsnwqp.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xsnwqp.nsg13_lv_pmos[ijs]) + abs(@n.xcasc.xsnwqn.nsg13_lv_pmos[ijd]) + abs(@n.xcasc.xsnwqn.nsg13_lv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsnwv.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xsnwv.nsg13_hv_pmos[ijs]) + abs(@n.xcasc.xprep.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xprep.nsg13_hv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsprep1.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xsprep1.nsg13_hv_pmos[ijs]) + abs(@n.xcasc.xsprep2.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xsprep2.nsg13_hv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xboost.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xboost.nsg13_hv_pmos[ijs]) + abs(@n.xcasc.xsd.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xsd.nsg13_hv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xsm.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xsm.nsg13_hv_pmos[ijs]) + abs(@n.xcasc.xbd.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xbd.nsg13_hv_pmos[ijs])
let jsum = jsum + abs(@n.xcasc.xfeedoff.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xfeedoff.nsg13_hv_pmos[ijs]) + abs(@n.xcasc.xdref.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xdref.nsg13_hv_pmos[ijs]) + abs(@n.xcasc.xdsen.nsg13_hv_pmos[ijd]) + abs(@n.xcasc.xdsen.nsg13_hv_pmos[ijs]) + abs(@d.xcasc.xisoip.xdpwdnw.dinner[id]) + abs(@d.xcasc.xisoip.xdpwdnw.dinneredge[id])
let jsum = jsum + abs(@d.xcasc.xisoin.xdpwdnw.dinner[id]) + abs(@d.xcasc.xisoin.xdpwdnw.dinneredge[id]) + abs(@d.xcasc.xisoqp.xdpwdnw.dinner[id]) + abs(@d.xcasc.xisoqp.xdpwdnw.dinneredge[id])
let jsum = jsum + abs(@d.xcasc.xisoqn.xdpwdnw.dinner[id]) + abs(@d.xcasc.xisoqn.xdpwdnw.dinneredge[id])
let junction_current_ua = 1e6 * vecmax(jsum)
let jcharge = integ(jsum)
let junction_charge_fc = 1e15 * jcharge[length(jcharge) - 1]
if length(@n.xcasc.xnip.nsg13_lv_nmos[ijd]) lt length(time)
  echo "junction_current_ua = nan"
  echo "junction_charge_fc = nan"
else
  print junction_current_ua junction_charge_fc
end
.endc
.end
