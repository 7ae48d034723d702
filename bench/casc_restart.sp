Cascode gate bias stopped and restarted while pumped, at both LO alignments
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/casc_bias.sp

.param flo=2e9 tlo={1/flo} t_off=40n t_on=240.05n t_end=280n
.csparam t_off={t_off} t_on={t_on} t_end={t_end} vdd_level={vdd} vddhv_level={vddhv}

* vpump starts at its running level and vcasc from the operating point with it
.ic v(xcasc.vpump)={vddhv+0.8*vdd}

* mixer load stand-in
.include bench/casc_load.sp

* supplies through 1 ohm, the block's own pins through 0 V probes
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
rhv hvsource vddhv 1
vpvdd vdd vddc 0
vpvddhv vddhv hvc 0
vhv hvsource 0 {vddhv}

* en low for 200 ns while the LO runs
ven enin 0 pwl(0 {vdd} {t_off} {vdd} {t_off+25p} 0 {t_on} 0 {t_on+25p} {vdd})
ren enin en 1k

* LO from 0, 25 ps edges through 100 ohm
vloip nloip 0 pulse(0 {vdd} 0 25p 25p {tlo/2-25p} {tlo})
vloin nloin 0 pulse(0 {vdd} {tlo/2} 25p 25p {tlo/2-25p} {tlo})
vloqp nloqp 0 pulse(0 {vdd} {tlo/4} 25p 25p {tlo/2-25p} {tlo})
vloqn nloqn 0 pulse(0 {vdd} {3*tlo/4} 25p 25p {tlo/2-25p} {tlo})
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
vgip ngip 0 pulse(0 {vdd} 0 25p 25p {tlo/2-25p} {tlo})
vgin ngin 0 pulse(0 {vdd} {tlo/2} 25p 25p {tlo/2-25p} {tlo})
vgqp ngqp 0 pulse(0 {vdd} {tlo/4} 25p 25p {tlo/2-25p} {tlo})
vgqn ngqn 0 pulse(0 {vdd} {3*tlo/4} 25p 25p {tlo/2-25p} {tlo})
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
save i(vpvddhv)

* worst voltage between any two terminals, sample by sample
define emax(a, b) (a + b + abs(a - b)) / 2
define emin(a, b) (a + b - abs(a - b)) / 2
define spread(d, g, s, b) emax(emax(d, g), emax(s, b)) - emin(emin(d, g), emin(s, b))

* restart while loip is high
tran 10p $&t_end 0 20p

* The worst voltages leave out the first 20 ns, while the flying nodes move
* from the operating point with vpump forced into their running pattern.
let late = time gt 20e-9
let t_from = t_off - 10e-9
meas tran vpump_running avg v(xcasc.vpump) from=$&t_from to=$&t_off
meas tran vcasc_running avg v(casc) from=$&t_from to=$&t_off
let t_from = t_on - 20e-9
meas tran stopped_vddhv avg i(vpvddhv) from=$&t_from to=$&t_on
meas tran vpump_restart find v(xcasc.vpump) at=$&t_on
meas tran vcasc_restart find v(casc) at=$&t_on
let high_node = emax(emax(v(xcasc.nip), v(xcasc.nin)), emax(v(xcasc.nqp), v(xcasc.nqn)))
meas tran high_node_restart find high_node at=$&t_on
let restart_node_v = high_node_restart - vddhv_level
let restart_standby_ua = 1e6 * stopped_vddhv
print vpump_running vcasc_running vpump_restart vcasc_restart restart_node_v restart_standby_ua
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
let restart_junction_v = vecmax(j_all * late)
print restart_junction_v
let restart_lv_xnip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(vddhv),v(xcasc.pwip)) * late)
let restart_lv_xnin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(vddhv),v(xcasc.pwin)) * late)
let restart_lv_xnqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(vddhv),v(xcasc.pwqp)) * late)
let restart_lv_xnqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(vddhv),v(xcasc.pwqn)) * late)
let restart_lv_xpip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xpin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xpqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xpqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xsnip1_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nin),v(xcasc.nip),v(xcasc.pwip)) * late)
let restart_lv_xsnip2_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nip),v(vddhv),v(xcasc.pwip)) * late)
let restart_lv_xsnwip_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nin),v(xcasc.nip),v(xcasc.nwt)) * late)
let restart_lv_xsnin1_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nip),v(xcasc.nin),v(xcasc.pwin)) * late)
let restart_lv_xsnin2_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nin),v(vddhv),v(xcasc.pwin)) * late)
let restart_lv_xsnwin_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nip),v(xcasc.nin),v(xcasc.nwt)) * late)
let restart_lv_xsnqp1_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.pwqp)) * late)
let restart_lv_xsnqp2_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqp),v(vddhv),v(xcasc.pwqp)) * late)
let restart_lv_xsnwqp_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.nwt)) * late)
let restart_lv_xsnqn1_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.pwqn)) * late)
let restart_lv_xsnqn2_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqn),v(vddhv),v(xcasc.pwqn)) * late)
let restart_lv_xsnwqn_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.nwt)) * late)
let restart_lv_xhvpull_v = vecmax(spread(v(xcasc.hvlow),0,v(vddc),v(vddc)) * late)
let restart_lv_xenn_v = vecmax(spread(v(xcasc.enb),v(en),0,0) * late)
let restart_lv_xenp_v = vecmax(spread(v(xcasc.enb),v(en),v(vddc),v(vddc)) * late)
let restart_lv_xrna_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),0,0) * late)
let restart_lv_xrnb_v = vecmax(spread(v(xcasc.run),v(xcasc.hvlow),0,0) * late)
let restart_lv_xrpa_v = vecmax(spread(v(xcasc.runmid),v(xcasc.hvlow),v(vddc),v(vddc)) * late)
let restart_lv_xrpb_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),v(xcasc.runmid),v(vddc)) * late)
let restart_lv_xstn_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),0,0) * late)
let restart_lv_xstp_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),v(vddc),v(vddc)) * late)
let restart_lv_xref_v = vecmax(spread(v(icasc),v(icasc),v(vddc),v(vddc)) * late)
let restart_lv_xrefn_v = vecmax(spread(v(xcasc.nref),v(icasc),v(vddc),v(vddc)) * late)
let restart_lv_xnd_v = vecmax(spread(v(xcasc.nref),v(xcasc.nref),0,0) * late)
let restart_lv_xnsink_v = vecmax(spread(v(xcasc.s1),v(xcasc.nref),0,0) * late)
let restart_lv_xnboost_v = vecmax(spread(v(xcasc.bcas),v(xcasc.nref),0,0) * late)
let restart_lv_xfol_v = vecmax(spread(v(vddc),v(vcm),v(xcasc.s1),0) * late)
let restart_lv_xshift_v = vecmax(spread(v(xcasc.x),v(xcasc.x),v(xcasc.s1),0) * late)
let restart_lv_xckip_xinn_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),0,0) * late)
let restart_lv_xckip_xinp_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),v(vddc),v(vddc)) * late)
let restart_lv_xckip_xnan_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),0,0) * late)
let restart_lv_xckip_xnbn_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckip_xnap_v = vecmax(spread(v(xcasc.xckip.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckip_xnbp_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),v(xcasc.xckip.mid),v(vddc)) * late)
let restart_lv_xckip_xd1n_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),0,0) * late)
let restart_lv_xckip_xd1p_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckip_xd2n_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),0,0) * late)
let restart_lv_xckip_xd2p_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xinn_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),0,0) * late)
let restart_lv_xckin_xinp_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xnan_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),0,0) * late)
let restart_lv_xckin_xnbn_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckin_xnap_v = vecmax(spread(v(xcasc.xckin.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xnbp_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),v(xcasc.xckin.mid),v(vddc)) * late)
let restart_lv_xckin_xd1n_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),0,0) * late)
let restart_lv_xckin_xd1p_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xd2n_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),0,0) * late)
let restart_lv_xckin_xd2p_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xinn_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),0,0) * late)
let restart_lv_xckqp_xinp_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xnan_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),0,0) * late)
let restart_lv_xckqp_xnbn_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckqp_xnap_v = vecmax(spread(v(xcasc.xckqp.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xnbp_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),v(xcasc.xckqp.mid),v(vddc)) * late)
let restart_lv_xckqp_xd1n_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),0,0) * late)
let restart_lv_xckqp_xd1p_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xd2n_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),0,0) * late)
let restart_lv_xckqp_xd2p_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xinn_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),0,0) * late)
let restart_lv_xckqn_xinp_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xnan_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),0,0) * late)
let restart_lv_xckqn_xnbn_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckqn_xnap_v = vecmax(spread(v(xcasc.xckqn.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xnbp_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),v(xcasc.xckqn.mid),v(vddc)) * late)
let restart_lv_xckqn_xd1n_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),0,0) * late)
let restart_lv_xckqn_xd1p_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xd2n_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),0,0) * late)
let restart_lv_xckqn_xd2p_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),v(vddc),v(vddc)) * late)
let restart_high_worst_v = 0
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xnip_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xnin_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xnqp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xnqn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xpip_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xpin_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xpqp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xpqn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnip1_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnip2_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnwip_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnin1_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnin2_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnwin_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnqp1_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnqp2_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnwqp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnqn1_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnqn2_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xsnwqn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xhvpull_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xenn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xenp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xrna_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xrnb_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xrpa_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xrpb_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xstn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xstp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xref_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xrefn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xnd_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xnsink_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xnboost_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xfol_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xshift_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xinn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xinp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xnan_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xnbn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xnap_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xnbp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xd1n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xd1p_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xd2n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckip_xd2p_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xinn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xinp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xnan_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xnbn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xnap_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xnbp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xd1n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xd1p_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xd2n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckin_xd2p_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xinn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xinp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xnan_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xnbn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xnap_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xnbp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xd1n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xd1p_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xd2n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqp_xd2p_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xinn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xinp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xnan_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xnbn_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xnap_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xnbp_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xd1n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xd1p_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xd2n_v)
let restart_high_worst_v = emax(restart_high_worst_v, restart_lv_xckqn_xd2p_v)
print restart_high_worst_v

* restart while loip is low
alterparam t_on = 240.3n
reset
tran 10p $&t_end 0 20p
let late = time gt 20e-9
let t_from = t_on - 20e-9
meas tran vpump_restart find v(xcasc.vpump) at=$&t_on
meas tran vcasc_restart find v(casc) at=$&t_on
let high_node = emax(emax(v(xcasc.nip), v(xcasc.nin)), emax(v(xcasc.nqp), v(xcasc.nqn)))
meas tran high_node_restart find high_node at=$&t_on
let restart_low_node_v = high_node_restart - vddhv_level
print restart_low_node_v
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
let restart_junction_v = jmax(vecmax(j_all * late), tran1.restart_junction_v)
print restart_junction_v

* worst of both restarts
let restart_lv_xnip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(vddhv),v(xcasc.pwip)) * late)
let restart_lv_xnip_v = emax(restart_lv_xnip_v, tran1.restart_lv_xnip_v)
let restart_lv_xnin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(vddhv),v(xcasc.pwin)) * late)
let restart_lv_xnin_v = emax(restart_lv_xnin_v, tran1.restart_lv_xnin_v)
let restart_lv_xnqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(vddhv),v(xcasc.pwqp)) * late)
let restart_lv_xnqp_v = emax(restart_lv_xnqp_v, tran1.restart_lv_xnqp_v)
let restart_lv_xnqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(vddhv),v(xcasc.pwqn)) * late)
let restart_lv_xnqn_v = emax(restart_lv_xnqn_v, tran1.restart_lv_xnqn_v)
let restart_lv_xpip_v = vecmax(spread(v(xcasc.nip),v(xcasc.nin),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xpip_v = emax(restart_lv_xpip_v, tran1.restart_lv_xpip_v)
let restart_lv_xpin_v = vecmax(spread(v(xcasc.nin),v(xcasc.nip),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xpin_v = emax(restart_lv_xpin_v, tran1.restart_lv_xpin_v)
let restart_lv_xpqp_v = vecmax(spread(v(xcasc.nqp),v(xcasc.nqn),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xpqp_v = emax(restart_lv_xpqp_v, tran1.restart_lv_xpqp_v)
let restart_lv_xpqn_v = vecmax(spread(v(xcasc.nqn),v(xcasc.nqp),v(xcasc.vpump),v(xcasc.nwt)) * late)
let restart_lv_xpqn_v = emax(restart_lv_xpqn_v, tran1.restart_lv_xpqn_v)
let restart_lv_xsnip1_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nin),v(xcasc.nip),v(xcasc.pwip)) * late)
let restart_lv_xsnip2_v = vecmax(spread(v(xcasc.pwip),v(xcasc.nip),v(vddhv),v(xcasc.pwip)) * late)
let restart_lv_xsnwip_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nin),v(xcasc.nip),v(xcasc.nwt)) * late)
let restart_lv_xsnin1_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nip),v(xcasc.nin),v(xcasc.pwin)) * late)
let restart_lv_xsnin2_v = vecmax(spread(v(xcasc.pwin),v(xcasc.nin),v(vddhv),v(xcasc.pwin)) * late)
let restart_lv_xsnwin_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nip),v(xcasc.nin),v(xcasc.nwt)) * late)
let restart_lv_xsnqp1_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.pwqp)) * late)
let restart_lv_xsnqp2_v = vecmax(spread(v(xcasc.pwqp),v(xcasc.nqp),v(vddhv),v(xcasc.pwqp)) * late)
let restart_lv_xsnwqp_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqn),v(xcasc.nqp),v(xcasc.nwt)) * late)
let restart_lv_xsnqn1_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.pwqn)) * late)
let restart_lv_xsnqn2_v = vecmax(spread(v(xcasc.pwqn),v(xcasc.nqn),v(vddhv),v(xcasc.pwqn)) * late)
let restart_lv_xsnwqn_v = vecmax(spread(v(xcasc.nwt),v(xcasc.nqp),v(xcasc.nqn),v(xcasc.nwt)) * late)
let restart_lv_xsnip1_v = emax(restart_lv_xsnip1_v, tran1.restart_lv_xsnip1_v)
let restart_lv_xsnip2_v = emax(restart_lv_xsnip2_v, tran1.restart_lv_xsnip2_v)
let restart_lv_xsnwip_v = emax(restart_lv_xsnwip_v, tran1.restart_lv_xsnwip_v)
let restart_lv_xsnin1_v = emax(restart_lv_xsnin1_v, tran1.restart_lv_xsnin1_v)
let restart_lv_xsnin2_v = emax(restart_lv_xsnin2_v, tran1.restart_lv_xsnin2_v)
let restart_lv_xsnwin_v = emax(restart_lv_xsnwin_v, tran1.restart_lv_xsnwin_v)
let restart_lv_xsnqp1_v = emax(restart_lv_xsnqp1_v, tran1.restart_lv_xsnqp1_v)
let restart_lv_xsnqp2_v = emax(restart_lv_xsnqp2_v, tran1.restart_lv_xsnqp2_v)
let restart_lv_xsnwqp_v = emax(restart_lv_xsnwqp_v, tran1.restart_lv_xsnwqp_v)
let restart_lv_xsnqn1_v = emax(restart_lv_xsnqn1_v, tran1.restart_lv_xsnqn1_v)
let restart_lv_xsnqn2_v = emax(restart_lv_xsnqn2_v, tran1.restart_lv_xsnqn2_v)
let restart_lv_xsnwqn_v = emax(restart_lv_xsnwqn_v, tran1.restart_lv_xsnwqn_v)
let restart_lv_xhvpull_v = vecmax(spread(v(xcasc.hvlow),0,v(vddc),v(vddc)) * late)
let restart_lv_xhvpull_v = emax(restart_lv_xhvpull_v, tran1.restart_lv_xhvpull_v)
let restart_lv_xenn_v = vecmax(spread(v(xcasc.enb),v(en),0,0) * late)
let restart_lv_xenn_v = emax(restart_lv_xenn_v, tran1.restart_lv_xenn_v)
let restart_lv_xenp_v = vecmax(spread(v(xcasc.enb),v(en),v(vddc),v(vddc)) * late)
let restart_lv_xenp_v = emax(restart_lv_xenp_v, tran1.restart_lv_xenp_v)
let restart_lv_xrna_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),0,0) * late)
let restart_lv_xrna_v = emax(restart_lv_xrna_v, tran1.restart_lv_xrna_v)
let restart_lv_xrnb_v = vecmax(spread(v(xcasc.run),v(xcasc.hvlow),0,0) * late)
let restart_lv_xrnb_v = emax(restart_lv_xrnb_v, tran1.restart_lv_xrnb_v)
let restart_lv_xrpa_v = vecmax(spread(v(xcasc.runmid),v(xcasc.hvlow),v(vddc),v(vddc)) * late)
let restart_lv_xrpa_v = emax(restart_lv_xrpa_v, tran1.restart_lv_xrpa_v)
let restart_lv_xrpb_v = vecmax(spread(v(xcasc.run),v(xcasc.enb),v(xcasc.runmid),v(vddc)) * late)
let restart_lv_xrpb_v = emax(restart_lv_xrpb_v, tran1.restart_lv_xrpb_v)
let restart_lv_xstn_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),0,0) * late)
let restart_lv_xstn_v = emax(restart_lv_xstn_v, tran1.restart_lv_xstn_v)
let restart_lv_xstp_v = vecmax(spread(v(xcasc.stop),v(xcasc.run),v(vddc),v(vddc)) * late)
let restart_lv_xstp_v = emax(restart_lv_xstp_v, tran1.restart_lv_xstp_v)
let restart_lv_xref_v = vecmax(spread(v(icasc),v(icasc),v(vddc),v(vddc)) * late)
let restart_lv_xref_v = emax(restart_lv_xref_v, tran1.restart_lv_xref_v)
let restart_lv_xrefn_v = vecmax(spread(v(xcasc.nref),v(icasc),v(vddc),v(vddc)) * late)
let restart_lv_xrefn_v = emax(restart_lv_xrefn_v, tran1.restart_lv_xrefn_v)
let restart_lv_xnd_v = vecmax(spread(v(xcasc.nref),v(xcasc.nref),0,0) * late)
let restart_lv_xnd_v = emax(restart_lv_xnd_v, tran1.restart_lv_xnd_v)
let restart_lv_xnsink_v = vecmax(spread(v(xcasc.s1),v(xcasc.nref),0,0) * late)
let restart_lv_xnsink_v = emax(restart_lv_xnsink_v, tran1.restart_lv_xnsink_v)
let restart_lv_xnboost_v = vecmax(spread(v(xcasc.bcas),v(xcasc.nref),0,0) * late)
let restart_lv_xnboost_v = emax(restart_lv_xnboost_v, tran1.restart_lv_xnboost_v)
let restart_lv_xfol_v = vecmax(spread(v(vddc),v(vcm),v(xcasc.s1),0) * late)
let restart_lv_xfol_v = emax(restart_lv_xfol_v, tran1.restart_lv_xfol_v)
let restart_lv_xshift_v = vecmax(spread(v(xcasc.x),v(xcasc.x),v(xcasc.s1),0) * late)
let restart_lv_xshift_v = emax(restart_lv_xshift_v, tran1.restart_lv_xshift_v)
let restart_lv_xckip_xinn_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),0,0) * late)
let restart_lv_xckip_xinn_v = emax(restart_lv_xckip_xinn_v, tran1.restart_lv_xckip_xinn_v)
let restart_lv_xckip_xinp_v = vecmax(spread(v(xcasc.xckip.lob),v(loip),v(vddc),v(vddc)) * late)
let restart_lv_xckip_xinp_v = emax(restart_lv_xckip_xinp_v, tran1.restart_lv_xckip_xinp_v)
let restart_lv_xckip_xnan_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),0,0) * late)
let restart_lv_xckip_xnan_v = emax(restart_lv_xckip_xnan_v, tran1.restart_lv_xckip_xnan_v)
let restart_lv_xckip_xnbn_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckip_xnbn_v = emax(restart_lv_xckip_xnbn_v, tran1.restart_lv_xckip_xnbn_v)
let restart_lv_xckip_xnap_v = vecmax(spread(v(xcasc.xckip.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckip_xnap_v = emax(restart_lv_xckip_xnap_v, tran1.restart_lv_xckip_xnap_v)
let restart_lv_xckip_xnbp_v = vecmax(spread(v(xcasc.xckip.gated),v(xcasc.xckip.lob),v(xcasc.xckip.mid),v(vddc)) * late)
let restart_lv_xckip_xnbp_v = emax(restart_lv_xckip_xnbp_v, tran1.restart_lv_xckip_xnbp_v)
let restart_lv_xckip_xd1n_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),0,0) * late)
let restart_lv_xckip_xd1n_v = emax(restart_lv_xckip_xd1n_v, tran1.restart_lv_xckip_xd1n_v)
let restart_lv_xckip_xd1p_v = vecmax(spread(v(xcasc.xckip.gatedb),v(xcasc.xckip.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckip_xd1p_v = emax(restart_lv_xckip_xd1p_v, tran1.restart_lv_xckip_xd1p_v)
let restart_lv_xckip_xd2n_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),0,0) * late)
let restart_lv_xckip_xd2n_v = emax(restart_lv_xckip_xd2n_v, tran1.restart_lv_xckip_xd2n_v)
let restart_lv_xckip_xd2p_v = vecmax(spread(v(xcasc.dip),v(xcasc.xckip.gatedb),v(vddc),v(vddc)) * late)
let restart_lv_xckip_xd2p_v = emax(restart_lv_xckip_xd2p_v, tran1.restart_lv_xckip_xd2p_v)
let restart_lv_xckin_xinn_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),0,0) * late)
let restart_lv_xckin_xinn_v = emax(restart_lv_xckin_xinn_v, tran1.restart_lv_xckin_xinn_v)
let restart_lv_xckin_xinp_v = vecmax(spread(v(xcasc.xckin.lob),v(loin),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xinp_v = emax(restart_lv_xckin_xinp_v, tran1.restart_lv_xckin_xinp_v)
let restart_lv_xckin_xnan_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),0,0) * late)
let restart_lv_xckin_xnan_v = emax(restart_lv_xckin_xnan_v, tran1.restart_lv_xckin_xnan_v)
let restart_lv_xckin_xnbn_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckin_xnbn_v = emax(restart_lv_xckin_xnbn_v, tran1.restart_lv_xckin_xnbn_v)
let restart_lv_xckin_xnap_v = vecmax(spread(v(xcasc.xckin.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xnap_v = emax(restart_lv_xckin_xnap_v, tran1.restart_lv_xckin_xnap_v)
let restart_lv_xckin_xnbp_v = vecmax(spread(v(xcasc.xckin.gated),v(xcasc.xckin.lob),v(xcasc.xckin.mid),v(vddc)) * late)
let restart_lv_xckin_xnbp_v = emax(restart_lv_xckin_xnbp_v, tran1.restart_lv_xckin_xnbp_v)
let restart_lv_xckin_xd1n_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),0,0) * late)
let restart_lv_xckin_xd1n_v = emax(restart_lv_xckin_xd1n_v, tran1.restart_lv_xckin_xd1n_v)
let restart_lv_xckin_xd1p_v = vecmax(spread(v(xcasc.xckin.gatedb),v(xcasc.xckin.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xd1p_v = emax(restart_lv_xckin_xd1p_v, tran1.restart_lv_xckin_xd1p_v)
let restart_lv_xckin_xd2n_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),0,0) * late)
let restart_lv_xckin_xd2n_v = emax(restart_lv_xckin_xd2n_v, tran1.restart_lv_xckin_xd2n_v)
let restart_lv_xckin_xd2p_v = vecmax(spread(v(xcasc.din),v(xcasc.xckin.gatedb),v(vddc),v(vddc)) * late)
let restart_lv_xckin_xd2p_v = emax(restart_lv_xckin_xd2p_v, tran1.restart_lv_xckin_xd2p_v)
let restart_lv_xckqp_xinn_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),0,0) * late)
let restart_lv_xckqp_xinn_v = emax(restart_lv_xckqp_xinn_v, tran1.restart_lv_xckqp_xinn_v)
let restart_lv_xckqp_xinp_v = vecmax(spread(v(xcasc.xckqp.lob),v(loqp),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xinp_v = emax(restart_lv_xckqp_xinp_v, tran1.restart_lv_xckqp_xinp_v)
let restart_lv_xckqp_xnan_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),0,0) * late)
let restart_lv_xckqp_xnan_v = emax(restart_lv_xckqp_xnan_v, tran1.restart_lv_xckqp_xnan_v)
let restart_lv_xckqp_xnbn_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckqp_xnbn_v = emax(restart_lv_xckqp_xnbn_v, tran1.restart_lv_xckqp_xnbn_v)
let restart_lv_xckqp_xnap_v = vecmax(spread(v(xcasc.xckqp.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xnap_v = emax(restart_lv_xckqp_xnap_v, tran1.restart_lv_xckqp_xnap_v)
let restart_lv_xckqp_xnbp_v = vecmax(spread(v(xcasc.xckqp.gated),v(xcasc.xckqp.lob),v(xcasc.xckqp.mid),v(vddc)) * late)
let restart_lv_xckqp_xnbp_v = emax(restart_lv_xckqp_xnbp_v, tran1.restart_lv_xckqp_xnbp_v)
let restart_lv_xckqp_xd1n_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),0,0) * late)
let restart_lv_xckqp_xd1n_v = emax(restart_lv_xckqp_xd1n_v, tran1.restart_lv_xckqp_xd1n_v)
let restart_lv_xckqp_xd1p_v = vecmax(spread(v(xcasc.xckqp.gatedb),v(xcasc.xckqp.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xd1p_v = emax(restart_lv_xckqp_xd1p_v, tran1.restart_lv_xckqp_xd1p_v)
let restart_lv_xckqp_xd2n_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),0,0) * late)
let restart_lv_xckqp_xd2n_v = emax(restart_lv_xckqp_xd2n_v, tran1.restart_lv_xckqp_xd2n_v)
let restart_lv_xckqp_xd2p_v = vecmax(spread(v(xcasc.dqp),v(xcasc.xckqp.gatedb),v(vddc),v(vddc)) * late)
let restart_lv_xckqp_xd2p_v = emax(restart_lv_xckqp_xd2p_v, tran1.restart_lv_xckqp_xd2p_v)
let restart_lv_xckqn_xinn_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),0,0) * late)
let restart_lv_xckqn_xinn_v = emax(restart_lv_xckqn_xinn_v, tran1.restart_lv_xckqn_xinn_v)
let restart_lv_xckqn_xinp_v = vecmax(spread(v(xcasc.xckqn.lob),v(loqn),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xinp_v = emax(restart_lv_xckqn_xinp_v, tran1.restart_lv_xckqn_xinp_v)
let restart_lv_xckqn_xnan_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),0,0) * late)
let restart_lv_xckqn_xnan_v = emax(restart_lv_xckqn_xnan_v, tran1.restart_lv_xckqn_xnan_v)
let restart_lv_xckqn_xnbn_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.stop),0,0) * late)
let restart_lv_xckqn_xnbn_v = emax(restart_lv_xckqn_xnbn_v, tran1.restart_lv_xckqn_xnbn_v)
let restart_lv_xckqn_xnap_v = vecmax(spread(v(xcasc.xckqn.mid),v(xcasc.stop),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xnap_v = emax(restart_lv_xckqn_xnap_v, tran1.restart_lv_xckqn_xnap_v)
let restart_lv_xckqn_xnbp_v = vecmax(spread(v(xcasc.xckqn.gated),v(xcasc.xckqn.lob),v(xcasc.xckqn.mid),v(vddc)) * late)
let restart_lv_xckqn_xnbp_v = emax(restart_lv_xckqn_xnbp_v, tran1.restart_lv_xckqn_xnbp_v)
let restart_lv_xckqn_xd1n_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),0,0) * late)
let restart_lv_xckqn_xd1n_v = emax(restart_lv_xckqn_xd1n_v, tran1.restart_lv_xckqn_xd1n_v)
let restart_lv_xckqn_xd1p_v = vecmax(spread(v(xcasc.xckqn.gatedb),v(xcasc.xckqn.gated),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xd1p_v = emax(restart_lv_xckqn_xd1p_v, tran1.restart_lv_xckqn_xd1p_v)
let restart_lv_xckqn_xd2n_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),0,0) * late)
let restart_lv_xckqn_xd2n_v = emax(restart_lv_xckqn_xd2n_v, tran1.restart_lv_xckqn_xd2n_v)
let restart_lv_xckqn_xd2p_v = vecmax(spread(v(xcasc.dqn),v(xcasc.xckqn.gatedb),v(vddc),v(vddc)) * late)
let restart_lv_xckqn_xd2p_v = emax(restart_lv_xckqn_xd2p_v, tran1.restart_lv_xckqn_xd2p_v)
let restart_lv_worst_v = 0
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xnip_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xnin_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xnqp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xnqn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xpip_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xpin_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xpqp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xpqn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnip1_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnip2_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnwip_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnin1_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnin2_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnwin_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnqp1_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnqp2_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnwqp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnqn1_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnqn2_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xsnwqn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xhvpull_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xenn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xenp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xrna_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xrnb_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xrpa_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xrpb_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xstn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xstp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xref_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xrefn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xnd_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xnsink_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xnboost_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xfol_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xshift_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xinn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xinp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xnan_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xnbn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xnap_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xnbp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xd1n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xd1p_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xd2n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckip_xd2p_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xinn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xinp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xnan_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xnbn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xnap_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xnbp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xd1n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xd1p_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xd2n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckin_xd2p_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xinn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xinp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xnan_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xnbn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xnap_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xnbp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xd1n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xd1p_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xd2n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqp_xd2p_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xinn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xinp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xnan_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xnbn_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xnap_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xnbp_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xd1n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xd1p_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xd2n_v)
let restart_lv_worst_v = emax(restart_lv_worst_v, restart_lv_xckqn_xd2p_v)
print restart_lv_xnip_v restart_lv_xnin_v restart_lv_xnqp_v restart_lv_xnqn_v restart_lv_xpip_v restart_lv_xpin_v restart_lv_xpqp_v restart_lv_xpqn_v restart_lv_xsnip1_v restart_lv_xsnip2_v restart_lv_xsnwip_v restart_lv_xsnin1_v restart_lv_xsnin2_v restart_lv_xsnwin_v restart_lv_xsnqp1_v restart_lv_xsnqp2_v restart_lv_xsnwqp_v restart_lv_xsnqn1_v restart_lv_xsnqn2_v restart_lv_xsnwqn_v restart_lv_xhvpull_v restart_lv_xenn_v restart_lv_xenp_v restart_lv_xrna_v restart_lv_xrnb_v restart_lv_xrpa_v restart_lv_xrpb_v restart_lv_xstn_v restart_lv_xstp_v restart_lv_xref_v restart_lv_xrefn_v restart_lv_xnd_v restart_lv_xnsink_v restart_lv_xnboost_v restart_lv_xfol_v restart_lv_xshift_v restart_lv_xckip_xinn_v restart_lv_xckip_xinp_v restart_lv_xckip_xnan_v restart_lv_xckip_xnbn_v restart_lv_xckip_xnap_v restart_lv_xckip_xnbp_v restart_lv_xckip_xd1n_v restart_lv_xckip_xd1p_v restart_lv_xckip_xd2n_v restart_lv_xckip_xd2p_v restart_lv_xckin_xinn_v restart_lv_xckin_xinp_v restart_lv_xckin_xnan_v restart_lv_xckin_xnbn_v restart_lv_xckin_xnap_v restart_lv_xckin_xnbp_v restart_lv_xckin_xd1n_v restart_lv_xckin_xd1p_v restart_lv_xckin_xd2n_v restart_lv_xckin_xd2p_v restart_lv_xckqp_xinn_v restart_lv_xckqp_xinp_v restart_lv_xckqp_xnan_v restart_lv_xckqp_xnbn_v restart_lv_xckqp_xnap_v restart_lv_xckqp_xnbp_v restart_lv_xckqp_xd1n_v restart_lv_xckqp_xd1p_v restart_lv_xckqp_xd2n_v restart_lv_xckqp_xd2p_v restart_lv_xckqn_xinn_v restart_lv_xckqn_xinp_v restart_lv_xckqn_xnan_v restart_lv_xckqn_xnbn_v restart_lv_xckqn_xnap_v restart_lv_xckqn_xnbp_v restart_lv_xckqn_xd1n_v restart_lv_xckqn_xd1p_v restart_lv_xckqn_xd2n_v restart_lv_xckqn_xd2p_v
print restart_lv_worst_v
.endc
.end
