Cascode gate bias from rest, LO started at t_start, then with vddhv missing
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/casc_bias.sp

.param flo=2e9 tlo={1/flo} t_start=5n t_end=705n
.csparam t_start={t_start} t_end={t_end} vdd_level={vdd}

* mixer load stand-in
.include bench/casc_load.sp

* supplies through 1 ohm, the block's own pins through 0 V probes
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
vhv hvsource 0 {vddhv}
rhv hvsource vddhv 1
vpvdd vdd vddc 0
vpvddhv vddhv hvc 0
ren vdd en 1k

* LO from t_start, 25 ps edges through 100 ohm
vloip nloip 0 pulse(0 {vdd} {t_start} 25p 25p {tlo/2-25p} {tlo})
vloin nloin 0 pulse(0 {vdd} {t_start+tlo/2} 25p 25p {tlo/2-25p} {tlo})
vloqp nloqp 0 pulse(0 {vdd} {t_start+tlo/4} 25p 25p {tlo/2-25p} {tlo})
vloqn nloqn 0 pulse(0 {vdd} {t_start+3*tlo/4} 25p 25p {tlo/2-25p} {tlo})
rloip nloip loip 100
rloin nloin loin 100
rloqp nloqp loqp 100
rloqn nloqn loqn 100

* bias blocks as on the chip
xbias vdd vddhv 0 en ivcm icasc bias_core
xvcm vdd 0 ivcm vcm vcm_ref
xcasc vddc hvc 0 en icasc vcm loip loin loqp loqn casc casc_bias

* load, gates on vcm through the baseband source, switches on copies of the LO
ecm cm 0 vcm 0 1
rbias cm gmbias 25
vgip ngip 0 pulse(0 {vdd} {t_start} 25p 25p {tlo/2-25p} {tlo})
vgin ngin 0 pulse(0 {vdd} {t_start+tlo/2} 25p 25p {tlo/2-25p} {tlo})
vgqp ngqp 0 pulse(0 {vdd} {t_start+tlo/4} 25p 25p {tlo/2-25p} {tlo})
vgqn ngqn 0 pulse(0 {vdd} {t_start+3*tlo/4} 25p 25p {tlo/2-25p} {tlo})
rgip ngip gip 25
rgin ngin gin 25
rgqp ngqp gqp 25
rgqn ngqn gqn 25
xgip vdd vddhv 0 casc gmbias gip mixer_group
xgin vdd vddhv 0 casc gmbias gin mixer_group
xgqp vdd vddhv 0 casc gmbias gqp mixer_group
xgqn vdd vddhv 0 casc gmbias gqn mixer_group

.control
set num_threads=1
save v(casc) v(en) v(icasc) v(loin) v(loip) v(loqn) v(loqp) v(vcm) v(vddc) v(vddhv) v(xcasc.bcas) v(xcasc.din) v(xcasc.dip) v(xcasc.dqn) v(xcasc.dqp) v(xcasc.enb) v(xcasc.hvlow) v(xcasc.nin) v(xcasc.nip) v(xcasc.nqn) v(xcasc.nqp) v(xcasc.nref) v(xcasc.run) v(xcasc.runmid) v(xcasc.s1) v(xcasc.stop) v(xcasc.vpump) v(xcasc.x) v(xcasc.xckin.gated) v(xcasc.xckin.gatedb) v(xcasc.xckin.lob) v(xcasc.xckin.mid) v(xcasc.xckip.gated) v(xcasc.xckip.gatedb) v(xcasc.xckip.lob) v(xcasc.xckip.mid) v(xcasc.xckqn.gated) v(xcasc.xckqn.gatedb) v(xcasc.xckqn.lob) v(xcasc.xckqn.mid) v(xcasc.xckqp.gated) v(xcasc.xckqp.gatedb) v(xcasc.xckqp.lob) v(xcasc.xckqp.mid) v(xcasc.pwip) v(xcasc.pwin) v(xcasc.pwqp) v(xcasc.pwqn) v(xcasc.nwt) v(xcasc.nwprep) v(xcasc.prep) v(xcasc.bd) v(xcasc.sd) v(xcasc.g)
save i(vpvdd) i(vpvddhv) i(vhv)

* worst voltage between any two terminals, sample by sample
define emax(a, b) (a + b + abs(a - b)) / 2
define emin(a, b) (a + b - abs(a - b)) / 2
define spread(d, g, s, b) emax(emax(d, g), emax(s, b)) - emin(emin(d, g), emin(s, b))

* from rest, LO from t_start
tran 10p $&t_end 0 10p

let vp = v(xcasc.vpump)
let vc = v(casc)
let t_from = t_end - 20e-9
meas tran vpump avg v(xcasc.vpump) from=$&t_from to=$&t_end
meas tran vcasc avg v(casc) from=$&t_from to=$&t_end
meas tran i_vdd avg i(vpvdd) from=$&t_from to=$&t_end
meas tran i_vddhv avg i(vpvddhv) from=$&t_from to=$&t_end
meas tran vddhv_level avg v(vddhv) from=$&t_from to=$&t_end
let block_vdd_ua = 1e6 * i_vdd
let block_vddhv_ua = 1e6 * i_vddhv
let block_uw = 1e6 * (vdd_level * i_vdd + vddhv_level * i_vddhv)

* settling after the LO starts: last sample outside 10 mV of the final vcasc,
* or outside 50 mV of the final vpump, which carries the pump's own ripple
let index = vector(length(time))
let running = time gt t_start
let k = vecmax(index * running * (abs(vp - vpump) gt 50e-3))
let vpump_settle_ns = 1e9 * (time[k] - t_start)
let k = vecmax(index * running * (abs(vc - vcasc) gt 10e-3))
let vcasc_settle_ns = 1e9 * (time[k] - t_start)
let k_start = vecmax(index * (time le t_start))
let vpump_rest = vp[k_start]
let vcasc_rest = vc[k_start]

* ripple and drift over the last four LO periods
let last = time gt (t_end - 2e-9)
let vcasc_ripple_uv = 1e6 * (vecmax(vc * last - 100 * (1 - last)) - vecmin(vc * last + 100 * (1 - last)))
let vpump_ripple_mv = 1e3 * (vecmax(vp * last - 100 * (1 - last)) - vecmin(vp * last + 100 * (1 - last)))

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
let j_rails = jmax(jmax(jmax(v(xcasc.prep), v(xcasc.bd)), jmax(v(xcasc.sd), v(casc))) - v(xcasc.vpump), v(xcasc.g) - v(vddhv))
let j_charging = jmax(jmax(jn_ip, jn_in), jmax(jn_qp, jn_qn))
let j_all = jmax(jmax(j_charging, j_transfer), jmax(j_prep, j_rails))
let junction_v = vecmax(j_all)
let after_first = time gt (t_start + 2e-9)
let junction_running_v = vecmax(j_all * after_first - 10 * (1 - after_first))
let vpump_run = vecmax(vp)
print vpump_rest vcasc_rest vpump vcasc vpump_settle_ns vcasc_settle_ns vcasc_ripple_uv vpump_ripple_mv junction_v junction_running_v block_vdd_ua block_vddhv_ua block_uw

* every sg13_lv device of the block
let lv_xnip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(vddhv),v(xcasc.pwip)))
let lv_xnin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(vddhv),v(xcasc.pwin)))
let lv_xnqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(vddhv),v(xcasc.pwqp)))
let lv_xnqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(vddhv),v(xcasc.pwqn)))
let lv_xpip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xpin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xpqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xpqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xsnip1_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nin),v(xcasc.nip),v(xcasc.pwip)))
let lv_xsnip2_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nip),v(vddhv),v(xcasc.pwip)))
let lv_xsnwip_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nin),v(xcasc.nip),v(xcasc.nwt)))
let lv_xsnin1_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nip),v(xcasc.nin),v(xcasc.pwin)))
let lv_xsnin2_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nin),v(vddhv),v(xcasc.pwin)))
let lv_xsnwin_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nip),v(xcasc.nin),v(xcasc.nwt)))
let lv_xsnqp1_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.pwqp)))
let lv_xsnqp2_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqp),v(vddhv),v(xcasc.pwqp)))
let lv_xsnwqp_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.nwt)))
let lv_xsnqn1_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.pwqn)))
let lv_xsnqn2_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqn),v(vddhv),v(xcasc.pwqn)))
let lv_xsnwqn_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.nwt)))
let lv_xhvpull_v = vecmax(spread(v(xcasc.hvlow),0,v(vddc),v(vddc)))
let lv_xenn_v = vecmax(spread(v(xcasc.enb),v(en),0,0))
let lv_xenp_v = vecmax(spread(v(xcasc.enb),v(en),v(vddc),v(vddc)))
let lv_xrna_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),0,0))
let lv_xrnb_v = vecmax(spread(v(xcasc.run),v(xcasc.hvlow),0,0))
let lv_xrpa_v = vecmax(spread(v(xcasc.runmid),v(xcasc.hvlow),v(vddc),v(vddc)))
let lv_xrpb_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),v(xcasc.runmid),v(vddc)))
let lv_xstn_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),0,0))
let lv_xstp_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),v(vddc),v(vddc)))
let lv_xref_v = vecmax(spread(v(icasc),v(icasc),v(vddc),v(vddc)))
let lv_xrefn_v = vecmax(spread(v(xcasc.nref),v(icasc),v(vddc),v(vddc)))
let lv_xnd_v = vecmax(spread(v(xcasc.nref),v(xcasc.nref),0,0))
let lv_xnsink_v = vecmax(spread(v(xcasc.s1),v(xcasc.nref),0,0))
let lv_xnboost_v = vecmax(spread(v(xcasc.bcas),v(xcasc.nref),0,0))
let lv_xfol_v = vecmax(spread(v(vddc),v(vcm),v(xcasc.s1),0))
let lv_xshift_v = vecmax(spread(v(xcasc.x),v(xcasc.x),v(xcasc.s1),0))
let lv_xckip_xinn_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),0,0))
let lv_xckip_xinp_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),v(vddc),v(vddc)))
let lv_xckip_xnan_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),0,0))
let lv_xckip_xnbn_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.stop),0,0))
let lv_xckip_xnap_v = vecmax(spread(v(xcasc.xckip.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckip_xnbp_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),v(xcasc.xckip.mid),v(vddc)))
let lv_xckip_xd1n_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),0,0))
let lv_xckip_xd1p_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),v(vddc),v(vddc)))
let lv_xckip_xd2n_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),0,0))
let lv_xckip_xd2p_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),v(vddc),v(vddc)))
let lv_xckin_xinn_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),0,0))
let lv_xckin_xinp_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),v(vddc),v(vddc)))
let lv_xckin_xnan_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),0,0))
let lv_xckin_xnbn_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.stop),0,0))
let lv_xckin_xnap_v = vecmax(spread(v(xcasc.xckin.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckin_xnbp_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),v(xcasc.xckin.mid),v(vddc)))
let lv_xckin_xd1n_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),0,0))
let lv_xckin_xd1p_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),v(vddc),v(vddc)))
let lv_xckin_xd2n_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),0,0))
let lv_xckin_xd2p_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),v(vddc),v(vddc)))
let lv_xckqp_xinn_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),0,0))
let lv_xckqp_xinp_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),v(vddc),v(vddc)))
let lv_xckqp_xnan_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),0,0))
let lv_xckqp_xnbn_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.stop),0,0))
let lv_xckqp_xnap_v = vecmax(spread(v(xcasc.xckqp.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckqp_xnbp_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),v(xcasc.xckqp.mid),v(vddc)))
let lv_xckqp_xd1n_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),0,0))
let lv_xckqp_xd1p_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),v(vddc),v(vddc)))
let lv_xckqp_xd2n_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),0,0))
let lv_xckqp_xd2p_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),v(vddc),v(vddc)))
let lv_xckqn_xinn_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),0,0))
let lv_xckqn_xinp_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),v(vddc),v(vddc)))
let lv_xckqn_xnan_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),0,0))
let lv_xckqn_xnbn_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.stop),0,0))
let lv_xckqn_xnap_v = vecmax(spread(v(xcasc.xckqn.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckqn_xnbp_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),v(xcasc.xckqn.mid),v(vddc)))
let lv_xckqn_xd1n_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),0,0))
let lv_xckqn_xd1p_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),v(vddc),v(vddc)))
let lv_xckqn_xd2n_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),0,0))
let lv_xckqn_xd2p_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),v(vddc),v(vddc)))

* vddhv missing with vdd up, en high and the LO running from the start
alterparam t_start = 0
reset
alter vhv dc = 0
tran 10p 60n 0 10p
meas tran dead_vddhv avg i(vhv) from=40n to=60n
meas tran dead_vcasc avg v(casc) from=40n to=60n
meas tran dead_vpump avg v(xcasc.vpump) from=40n to=60n
meas tran dead_stop min v(xcasc.stop) from=0 to=60n
let dead_vddhv_ua = 1e6 * dead_vddhv
let jn_ip = jmax(v(xcasc.pwip) - v(xcasc.nip), v(xcasc.pwip) - v(vddhv))
let jn_in = jmax(v(xcasc.pwin) - v(xcasc.nin), v(xcasc.pwin) - v(vddhv))
let jn_qp = jmax(v(xcasc.pwqp) - v(xcasc.nqp), v(xcasc.pwqp) - v(vddhv))
let jn_qn = jmax(v(xcasc.pwqn) - v(xcasc.nqn), v(xcasc.pwqn) - v(vddhv))
let jp_top = jmax(jmax(v(xcasc.nip), v(xcasc.nin)), jmax(v(xcasc.nqp), v(xcasc.nqn)))
let j_transfer = jmax(jp_top, v(xcasc.vpump)) - v(xcasc.nwt)
let j_prep = jmax(v(vddhv), v(xcasc.vpump)) - v(xcasc.nwprep)
let j_rails = jmax(jmax(jmax(v(xcasc.prep), v(xcasc.bd)), jmax(v(xcasc.sd), v(casc))) - v(xcasc.vpump), v(xcasc.g) - v(vddhv))
let j_charging = jmax(jmax(jn_ip, jn_in), jmax(jn_qp, jn_qn))
let j_all = jmax(jmax(j_charging, j_transfer), jmax(j_prep, j_rails))
let dead_junction_v = vecmax(j_all)
print dead_junction_v
let vpump_max = emax(vecmax(v(xcasc.vpump)), tran1.vpump_run)
print dead_vddhv_ua dead_vcasc dead_vpump dead_stop vpump_max

* worst of both runs
let lv_xnip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(vddhv),v(xcasc.pwip)))
let lv_xnip_v = emax(lv_xnip_v, tran1.lv_xnip_v)
let lv_xnin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(vddhv),v(xcasc.pwin)))
let lv_xnin_v = emax(lv_xnin_v, tran1.lv_xnin_v)
let lv_xnqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(vddhv),v(xcasc.pwqp)))
let lv_xnqp_v = emax(lv_xnqp_v, tran1.lv_xnqp_v)
let lv_xnqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(vddhv),v(xcasc.pwqn)))
let lv_xnqn_v = emax(lv_xnqn_v, tran1.lv_xnqn_v)
let lv_xpip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xpip_v = emax(lv_xpip_v, tran1.lv_xpip_v)
let lv_xpin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xpin_v = emax(lv_xpin_v, tran1.lv_xpin_v)
let lv_xpqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xpqp_v = emax(lv_xpqp_v, tran1.lv_xpqp_v)
let lv_xpqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(xcasc.vpump),v(xcasc.nwt)))
let lv_xpqn_v = emax(lv_xpqn_v, tran1.lv_xpqn_v)
let lv_xsnip1_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nin),v(xcasc.nip),v(xcasc.pwip)))
let lv_xsnip2_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nip),v(vddhv),v(xcasc.pwip)))
let lv_xsnwip_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nin),v(xcasc.nip),v(xcasc.nwt)))
let lv_xsnin1_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nip),v(xcasc.nin),v(xcasc.pwin)))
let lv_xsnin2_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nin),v(vddhv),v(xcasc.pwin)))
let lv_xsnwin_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nip),v(xcasc.nin),v(xcasc.nwt)))
let lv_xsnqp1_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.pwqp)))
let lv_xsnqp2_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqp),v(vddhv),v(xcasc.pwqp)))
let lv_xsnwqp_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.nwt)))
let lv_xsnqn1_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.pwqn)))
let lv_xsnqn2_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqn),v(vddhv),v(xcasc.pwqn)))
let lv_xsnwqn_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.nwt)))
let lv_xsnip1_v = emax(lv_xsnip1_v, tran1.lv_xsnip1_v)
let lv_xsnip2_v = emax(lv_xsnip2_v, tran1.lv_xsnip2_v)
let lv_xsnwip_v = emax(lv_xsnwip_v, tran1.lv_xsnwip_v)
let lv_xsnin1_v = emax(lv_xsnin1_v, tran1.lv_xsnin1_v)
let lv_xsnin2_v = emax(lv_xsnin2_v, tran1.lv_xsnin2_v)
let lv_xsnwin_v = emax(lv_xsnwin_v, tran1.lv_xsnwin_v)
let lv_xsnqp1_v = emax(lv_xsnqp1_v, tran1.lv_xsnqp1_v)
let lv_xsnqp2_v = emax(lv_xsnqp2_v, tran1.lv_xsnqp2_v)
let lv_xsnwqp_v = emax(lv_xsnwqp_v, tran1.lv_xsnwqp_v)
let lv_xsnqn1_v = emax(lv_xsnqn1_v, tran1.lv_xsnqn1_v)
let lv_xsnqn2_v = emax(lv_xsnqn2_v, tran1.lv_xsnqn2_v)
let lv_xsnwqn_v = emax(lv_xsnwqn_v, tran1.lv_xsnwqn_v)
let lv_xhvpull_v = vecmax(spread(v(xcasc.hvlow),0,v(vddc),v(vddc)))
let lv_xhvpull_v = emax(lv_xhvpull_v, tran1.lv_xhvpull_v)
let lv_xenn_v = vecmax(spread(v(xcasc.enb),v(en),0,0))
let lv_xenn_v = emax(lv_xenn_v, tran1.lv_xenn_v)
let lv_xenp_v = vecmax(spread(v(xcasc.enb),v(en),v(vddc),v(vddc)))
let lv_xenp_v = emax(lv_xenp_v, tran1.lv_xenp_v)
let lv_xrna_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),0,0))
let lv_xrna_v = emax(lv_xrna_v, tran1.lv_xrna_v)
let lv_xrnb_v = vecmax(spread(v(xcasc.run),v(xcasc.hvlow),0,0))
let lv_xrnb_v = emax(lv_xrnb_v, tran1.lv_xrnb_v)
let lv_xrpa_v = vecmax(spread(v(xcasc.runmid),v(xcasc.hvlow),v(vddc),v(vddc)))
let lv_xrpa_v = emax(lv_xrpa_v, tran1.lv_xrpa_v)
let lv_xrpb_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),v(xcasc.runmid),v(vddc)))
let lv_xrpb_v = emax(lv_xrpb_v, tran1.lv_xrpb_v)
let lv_xstn_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),0,0))
let lv_xstn_v = emax(lv_xstn_v, tran1.lv_xstn_v)
let lv_xstp_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),v(vddc),v(vddc)))
let lv_xstp_v = emax(lv_xstp_v, tran1.lv_xstp_v)
let lv_xref_v = vecmax(spread(v(icasc),v(icasc),v(vddc),v(vddc)))
let lv_xref_v = emax(lv_xref_v, tran1.lv_xref_v)
let lv_xrefn_v = vecmax(spread(v(xcasc.nref),v(icasc),v(vddc),v(vddc)))
let lv_xrefn_v = emax(lv_xrefn_v, tran1.lv_xrefn_v)
let lv_xnd_v = vecmax(spread(v(xcasc.nref),v(xcasc.nref),0,0))
let lv_xnd_v = emax(lv_xnd_v, tran1.lv_xnd_v)
let lv_xnsink_v = vecmax(spread(v(xcasc.s1),v(xcasc.nref),0,0))
let lv_xnsink_v = emax(lv_xnsink_v, tran1.lv_xnsink_v)
let lv_xnboost_v = vecmax(spread(v(xcasc.bcas),v(xcasc.nref),0,0))
let lv_xnboost_v = emax(lv_xnboost_v, tran1.lv_xnboost_v)
let lv_xfol_v = vecmax(spread(v(vddc),v(vcm),v(xcasc.s1),0))
let lv_xfol_v = emax(lv_xfol_v, tran1.lv_xfol_v)
let lv_xshift_v = vecmax(spread(v(xcasc.x),v(xcasc.x),v(xcasc.s1),0))
let lv_xshift_v = emax(lv_xshift_v, tran1.lv_xshift_v)
let lv_xckip_xinn_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),0,0))
let lv_xckip_xinn_v = emax(lv_xckip_xinn_v, tran1.lv_xckip_xinn_v)
let lv_xckip_xinp_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),v(vddc),v(vddc)))
let lv_xckip_xinp_v = emax(lv_xckip_xinp_v, tran1.lv_xckip_xinp_v)
let lv_xckip_xnan_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),0,0))
let lv_xckip_xnan_v = emax(lv_xckip_xnan_v, tran1.lv_xckip_xnan_v)
let lv_xckip_xnbn_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.stop),0,0))
let lv_xckip_xnbn_v = emax(lv_xckip_xnbn_v, tran1.lv_xckip_xnbn_v)
let lv_xckip_xnap_v = vecmax(spread(v(xcasc.xckip.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckip_xnap_v = emax(lv_xckip_xnap_v, tran1.lv_xckip_xnap_v)
let lv_xckip_xnbp_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),v(xcasc.xckip.mid),v(vddc)))
let lv_xckip_xnbp_v = emax(lv_xckip_xnbp_v, tran1.lv_xckip_xnbp_v)
let lv_xckip_xd1n_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),0,0))
let lv_xckip_xd1n_v = emax(lv_xckip_xd1n_v, tran1.lv_xckip_xd1n_v)
let lv_xckip_xd1p_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),v(vddc),v(vddc)))
let lv_xckip_xd1p_v = emax(lv_xckip_xd1p_v, tran1.lv_xckip_xd1p_v)
let lv_xckip_xd2n_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),0,0))
let lv_xckip_xd2n_v = emax(lv_xckip_xd2n_v, tran1.lv_xckip_xd2n_v)
let lv_xckip_xd2p_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),v(vddc),v(vddc)))
let lv_xckip_xd2p_v = emax(lv_xckip_xd2p_v, tran1.lv_xckip_xd2p_v)
let lv_xckin_xinn_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),0,0))
let lv_xckin_xinn_v = emax(lv_xckin_xinn_v, tran1.lv_xckin_xinn_v)
let lv_xckin_xinp_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),v(vddc),v(vddc)))
let lv_xckin_xinp_v = emax(lv_xckin_xinp_v, tran1.lv_xckin_xinp_v)
let lv_xckin_xnan_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),0,0))
let lv_xckin_xnan_v = emax(lv_xckin_xnan_v, tran1.lv_xckin_xnan_v)
let lv_xckin_xnbn_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.stop),0,0))
let lv_xckin_xnbn_v = emax(lv_xckin_xnbn_v, tran1.lv_xckin_xnbn_v)
let lv_xckin_xnap_v = vecmax(spread(v(xcasc.xckin.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckin_xnap_v = emax(lv_xckin_xnap_v, tran1.lv_xckin_xnap_v)
let lv_xckin_xnbp_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),v(xcasc.xckin.mid),v(vddc)))
let lv_xckin_xnbp_v = emax(lv_xckin_xnbp_v, tran1.lv_xckin_xnbp_v)
let lv_xckin_xd1n_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),0,0))
let lv_xckin_xd1n_v = emax(lv_xckin_xd1n_v, tran1.lv_xckin_xd1n_v)
let lv_xckin_xd1p_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),v(vddc),v(vddc)))
let lv_xckin_xd1p_v = emax(lv_xckin_xd1p_v, tran1.lv_xckin_xd1p_v)
let lv_xckin_xd2n_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),0,0))
let lv_xckin_xd2n_v = emax(lv_xckin_xd2n_v, tran1.lv_xckin_xd2n_v)
let lv_xckin_xd2p_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),v(vddc),v(vddc)))
let lv_xckin_xd2p_v = emax(lv_xckin_xd2p_v, tran1.lv_xckin_xd2p_v)
let lv_xckqp_xinn_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),0,0))
let lv_xckqp_xinn_v = emax(lv_xckqp_xinn_v, tran1.lv_xckqp_xinn_v)
let lv_xckqp_xinp_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),v(vddc),v(vddc)))
let lv_xckqp_xinp_v = emax(lv_xckqp_xinp_v, tran1.lv_xckqp_xinp_v)
let lv_xckqp_xnan_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),0,0))
let lv_xckqp_xnan_v = emax(lv_xckqp_xnan_v, tran1.lv_xckqp_xnan_v)
let lv_xckqp_xnbn_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.stop),0,0))
let lv_xckqp_xnbn_v = emax(lv_xckqp_xnbn_v, tran1.lv_xckqp_xnbn_v)
let lv_xckqp_xnap_v = vecmax(spread(v(xcasc.xckqp.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckqp_xnap_v = emax(lv_xckqp_xnap_v, tran1.lv_xckqp_xnap_v)
let lv_xckqp_xnbp_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),v(xcasc.xckqp.mid),v(vddc)))
let lv_xckqp_xnbp_v = emax(lv_xckqp_xnbp_v, tran1.lv_xckqp_xnbp_v)
let lv_xckqp_xd1n_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),0,0))
let lv_xckqp_xd1n_v = emax(lv_xckqp_xd1n_v, tran1.lv_xckqp_xd1n_v)
let lv_xckqp_xd1p_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),v(vddc),v(vddc)))
let lv_xckqp_xd1p_v = emax(lv_xckqp_xd1p_v, tran1.lv_xckqp_xd1p_v)
let lv_xckqp_xd2n_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),0,0))
let lv_xckqp_xd2n_v = emax(lv_xckqp_xd2n_v, tran1.lv_xckqp_xd2n_v)
let lv_xckqp_xd2p_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),v(vddc),v(vddc)))
let lv_xckqp_xd2p_v = emax(lv_xckqp_xd2p_v, tran1.lv_xckqp_xd2p_v)
let lv_xckqn_xinn_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),0,0))
let lv_xckqn_xinn_v = emax(lv_xckqn_xinn_v, tran1.lv_xckqn_xinn_v)
let lv_xckqn_xinp_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),v(vddc),v(vddc)))
let lv_xckqn_xinp_v = emax(lv_xckqn_xinp_v, tran1.lv_xckqn_xinp_v)
let lv_xckqn_xnan_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),0,0))
let lv_xckqn_xnan_v = emax(lv_xckqn_xnan_v, tran1.lv_xckqn_xnan_v)
let lv_xckqn_xnbn_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.stop),0,0))
let lv_xckqn_xnbn_v = emax(lv_xckqn_xnbn_v, tran1.lv_xckqn_xnbn_v)
let lv_xckqn_xnap_v = vecmax(spread(v(xcasc.xckqn.mid),v(xcasc.stop),v(vddc),v(vddc)))
let lv_xckqn_xnap_v = emax(lv_xckqn_xnap_v, tran1.lv_xckqn_xnap_v)
let lv_xckqn_xnbp_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),v(xcasc.xckqn.mid),v(vddc)))
let lv_xckqn_xnbp_v = emax(lv_xckqn_xnbp_v, tran1.lv_xckqn_xnbp_v)
let lv_xckqn_xd1n_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),0,0))
let lv_xckqn_xd1n_v = emax(lv_xckqn_xd1n_v, tran1.lv_xckqn_xd1n_v)
let lv_xckqn_xd1p_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),v(vddc),v(vddc)))
let lv_xckqn_xd1p_v = emax(lv_xckqn_xd1p_v, tran1.lv_xckqn_xd1p_v)
let lv_xckqn_xd2n_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),0,0))
let lv_xckqn_xd2n_v = emax(lv_xckqn_xd2n_v, tran1.lv_xckqn_xd2n_v)
let lv_xckqn_xd2p_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),v(vddc),v(vddc)))
let lv_xckqn_xd2p_v = emax(lv_xckqn_xd2p_v, tran1.lv_xckqn_xd2p_v)
let lv_worst_v = 0
let lv_worst_v = emax(lv_worst_v, lv_xnip_v)
let lv_worst_v = emax(lv_worst_v, lv_xnin_v)
let lv_worst_v = emax(lv_worst_v, lv_xnqp_v)
let lv_worst_v = emax(lv_worst_v, lv_xnqn_v)
let lv_worst_v = emax(lv_worst_v, lv_xpip_v)
let lv_worst_v = emax(lv_worst_v, lv_xpin_v)
let lv_worst_v = emax(lv_worst_v, lv_xpqp_v)
let lv_worst_v = emax(lv_worst_v, lv_xpqn_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnip1_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnip2_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnwip_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnin1_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnin2_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnwin_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnqp1_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnqp2_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnwqp_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnqn1_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnqn2_v)
let lv_worst_v = emax(lv_worst_v, lv_xsnwqn_v)
let lv_worst_v = emax(lv_worst_v, lv_xhvpull_v)
let lv_worst_v = emax(lv_worst_v, lv_xenn_v)
let lv_worst_v = emax(lv_worst_v, lv_xenp_v)
let lv_worst_v = emax(lv_worst_v, lv_xrna_v)
let lv_worst_v = emax(lv_worst_v, lv_xrnb_v)
let lv_worst_v = emax(lv_worst_v, lv_xrpa_v)
let lv_worst_v = emax(lv_worst_v, lv_xrpb_v)
let lv_worst_v = emax(lv_worst_v, lv_xstn_v)
let lv_worst_v = emax(lv_worst_v, lv_xstp_v)
let lv_worst_v = emax(lv_worst_v, lv_xref_v)
let lv_worst_v = emax(lv_worst_v, lv_xrefn_v)
let lv_worst_v = emax(lv_worst_v, lv_xnd_v)
let lv_worst_v = emax(lv_worst_v, lv_xnsink_v)
let lv_worst_v = emax(lv_worst_v, lv_xnboost_v)
let lv_worst_v = emax(lv_worst_v, lv_xfol_v)
let lv_worst_v = emax(lv_worst_v, lv_xshift_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xinn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xinp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xnan_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xnbn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xnap_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xnbp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xd1n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xd1p_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xd2n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckip_xd2p_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xinn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xinp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xnan_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xnbn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xnap_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xnbp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xd1n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xd1p_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xd2n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckin_xd2p_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xinn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xinp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xnan_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xnbn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xnap_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xnbp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xd1n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xd1p_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xd2n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqp_xd2p_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xinn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xinp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xnan_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xnbn_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xnap_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xnbp_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xd1n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xd1p_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xd2n_v)
let lv_worst_v = emax(lv_worst_v, lv_xckqn_xd2p_v)
print lv_xnip_v lv_xnin_v lv_xnqp_v lv_xnqn_v lv_xpip_v lv_xpin_v lv_xpqp_v lv_xpqn_v lv_xsnip1_v lv_xsnip2_v lv_xsnwip_v lv_xsnin1_v lv_xsnin2_v lv_xsnwin_v lv_xsnqp1_v lv_xsnqp2_v lv_xsnwqp_v lv_xsnqn1_v lv_xsnqn2_v lv_xsnwqn_v lv_xhvpull_v lv_xenn_v lv_xenp_v lv_xrna_v lv_xrnb_v lv_xrpa_v lv_xrpb_v lv_xstn_v lv_xstp_v lv_xref_v lv_xrefn_v lv_xnd_v lv_xnsink_v lv_xnboost_v lv_xfol_v lv_xshift_v lv_xckip_xinn_v lv_xckip_xinp_v lv_xckip_xnan_v lv_xckip_xnbn_v lv_xckip_xnap_v lv_xckip_xnbp_v lv_xckip_xd1n_v lv_xckip_xd1p_v lv_xckip_xd2n_v lv_xckip_xd2p_v lv_xckin_xinn_v lv_xckin_xinp_v lv_xckin_xnan_v lv_xckin_xnbn_v lv_xckin_xnap_v lv_xckin_xnbp_v lv_xckin_xd1n_v lv_xckin_xd1p_v lv_xckin_xd2n_v lv_xckin_xd2p_v lv_xckqp_xinn_v lv_xckqp_xinp_v lv_xckqp_xnan_v lv_xckqp_xnbn_v lv_xckqp_xnap_v lv_xckqp_xnbp_v lv_xckqp_xd1n_v lv_xckqp_xd1p_v lv_xckqp_xd2n_v lv_xckqp_xd2p_v lv_xckqn_xinn_v lv_xckqn_xinp_v lv_xckqn_xnan_v lv_xckqn_xnbn_v lv_xckqn_xnap_v lv_xckqn_xnbp_v lv_xckqn_xd1n_v lv_xckqn_xd1p_v lv_xckqn_xd2n_v lv_xckqn_xd2p_v
print lv_worst_v
.endc
.end
