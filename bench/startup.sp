Bias start-up from supply ramps and from en
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/casc_bias.sp


* case timing, set per run by alterparam
* The LO stays stopped. Its start from the settled bias is the pump bench's,
* because in every case here it started only after the bias had settled.
.param t_vdd=10n t_hv=20n t_ramp=10n t_off=1 t_on=2 t_edge=1n

* The isolated p-wells' junction model stalls the 1 ms ramps at slow with
* the default tolerance.
.option reltol=1e-4

* supplies and enable
vvdd vdd_source 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd})
rvdd vdd_source vdd 1
vvddhv vddhv_source 0 pwl(0 0 {t_hv} 0 {t_hv+t_ramp} {vddhv})
rvddhv vddhv_source vddhv 1
ven en_source 0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd} {t_off} {vdd} {t_off+t_edge} 0 {t_on} 0 {t_on+t_edge} {vdd})
ren en_source en 1k

* LO stopped, every pin low through 100 ohm
rloip loip 0 100
rloin loin 0 100
rloqp loqp 0 100
rloqn loqn 0 100

* bias blocks as on the chip
xbias vdd vddhv 0 en ivcm icasc bias_core
vivcm ivcm ivcm_probe 0
xvcm vdd 0 ivcm_probe vcm vcm_ref
vicasc icasc_probe icasc 0
xcasc vdd vddhv 0 en icasc_probe vcm loip loin loqp loqn vcasc casc_bias

* mixer cascode gates, about 4 mm of hv gate width
xload 0 vcasc 0 0 sg13_hv_nmos w=4000u l=0.45u ng=400

.control
set num_threads=1
define jmax(a, b) (a + b + abs(a - b)) / 2
set worst = 0
set worst_junction = -1
set worst_current = 0

foreach case 1 2 3 4 5
  if $case = 1
    set name = fast_vdd_first
    alterparam t_vdd = 10n
    alterparam t_hv = 20n
    alterparam t_ramp = 10n
    set event = 30e-9
    set run = ( 0.1n 19.73u 0 5n )
  end
  if $case = 2
    set name = fast_vddhv_first
    alterparam t_vdd = 20n
    alterparam t_hv = 10n
    alterparam t_ramp = 10n
    set event = 30e-9
    set run = ( 0.1n 19.73u 0 5n )
  end
  if $case = 3
    set name = slow_vdd_first
    alterparam t_vdd = 10n
    alterparam t_hv = 1.00001m
    alterparam t_ramp = 1m
    set event = 2.00001e-3
    set run = ( 10n 2.02971m 0 200n )
  end
  if $case = 4
    set name = slow_vddhv_first
    alterparam t_vdd = 1.00001m
    alterparam t_hv = 10n
    alterparam t_ramp = 1m
    set event = 2.00001e-3
    set run = ( 10n 2.02971m 0 200n )
  end
  if $case = 5
    set name = en_toggle
    alterparam t_vdd = 10n
    alterparam t_hv = 20n
    alterparam t_ramp = 10n
    alterparam t_off = 5u
    alterparam t_on = 10u
    set event = 10.001e-6
    set run = ( 0.1n 29.701u 0 5n )
  end
  reset

  * every case saves its vectors after its reset, with the junction
  * currents of the pump's MOS devices and isolated p-wells
  save vcasc vcm vddhv vivcm#branch vicasc#branch xcasc.pwip xcasc.pwin xcasc.pwqp xcasc.pwqn xcasc.nwt xcasc.nip xcasc.nin xcasc.nqp xcasc.nqn xcasc.nwprep xcasc.prep xcasc.bd xcasc.sd xcasc.g xcasc.vpump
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
  tran $run

  * bias: first sample after which ivcm and icasc stay within 2 % of their
  * values at the end of the case
  let iv = vivcm#branch
  let ic = vicasc#branch
  let last = length(time) - 1
  let index = vector(length(time))
  let k_end = last
  let iv_end = iv[k_end]
  let ic_end = ic[k_end]
  let outside = (abs(iv - iv_end) gt 0.02 * abs(iv_end)) + (abs(ic - ic_end) gt 0.02 * abs(ic_end))
  let k = vecmax(index * (outside gt 0))
  let k = k + (k lt k_end)
  let settle = time[k] - $event
  let settle_ns = 1e9 * settle * (settle gt 0) + 0

  * A core that never started, or that en never turned off, prints the whole
  * window after the event instead of a settling time. That is only a lower
  * bound, and it is far above the limit, so the row fails on it.
  let good = (iv_end gt 20e-6) * (iv_end lt 200e-6) * (ic_end gt 5e-6)
  if $case = 5
    let window = (time gt ($event - 101e-9)) * (time lt ($event - 1e-9))
    let ivcm_off_na = 1e9 * vecmax(abs(iv) * window)
    let icasc_off_na = 1e9 * vecmax(abs(ic) * window)
    let good = good * (ivcm_off_na lt 1e7 * iv_end)
    print ivcm_off_na icasc_off_na
  end
  if good
    echo "start_{$name}_ns = $&settle_ns"
  else
    let settle_ns = 1e9 * (time[k_end] - $event)
    echo "start_{$name}_ns = $&settle_ns"
    echo "start_{$name}_dead = 1"
  end
  let worst = $worst
  let worst = worst + (settle_ns gt worst) * (settle_ns - worst)
  set worst = "$&worst"

  * forward bias of the pump's junctions: the switches' n+ into their p-wells
  * and the p-wells into vddhv's isolating n-well, the transfer switches' p+
  * into their shared n-well, xprep's p+ into its well, and the devices whose
  * n-well is vpump or vddhv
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
  let junction_case = vecmax(j_all)
  echo "junction_{$name}_v = $&junction_case"
  let worst_junction = $worst_junction
  let worst_junction = jmax(worst_junction, junction_case)
  set worst_junction = "$&worst_junction"

  * current through those junctions, forward and reverse, at its peak and
  * as charge over the case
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
  * a device vector that was not saved over the run has length 1, and then
  * the case prints nan in place of its current
  let current_case = 1e6 * vecmax(jsum)
  let jcharge = integ(jsum)
  let charge_case = 1e15 * jcharge[length(jcharge) - 1]
  if length(@n.xcasc.xnip.nsg13_lv_nmos[ijd]) lt length(time)
    echo "junction_current_{$name}_ua = nan"
    echo "junction_charge_{$name}_fc = nan"
  else
    echo "junction_current_{$name}_ua = $&current_case"
    echo "junction_charge_{$name}_fc = $&charge_case"
  end
  let worst_current = $worst_current
  let worst_current = jmax(worst_current, current_case)
  set worst_current = "$&worst_current"

  * final values after the first case
  if $case = 1
    let ivcm_ua = 1e6 * iv_end
    let icasc_ua = 1e6 * ic_end
    let vcm = v(vcm)[k_end]
    let vcasc_unpumped = v(vcasc)[k_end]
    print ivcm_ua icasc_ua vcm vcasc_unpumped
  end
end

echo "start_ns = $worst"
echo "junction_v = $worst_junction"
echo "junction_current_ua = $worst_current"
.endc
.end
