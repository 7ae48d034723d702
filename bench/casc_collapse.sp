Cascode gate bias with vddhv collapsing while pumped and running
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/casc_bias.sp

.param flo=2e9 tlo={1/flo} t_fall=600n t_drop=10n t_end={t_fall+200n}
.csparam t_fall={t_fall} t_drop={t_drop} t_end={t_end} vdd_level={vdd}

* mixer load stand-in
.include bench/casc_load.sp

* supplies through 1 ohm, each block's vddhv pin through a 0 V probe
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
rhv hvsource vddhv 1
vpvdd vdd vddc 0
vpvddhv vddhv hvc 0
vpload vddhv hvload 0
ren vdd en 1k

* vddhv collapses to 0 V in t_drop once the pump has settled from rest
vhv hvsource 0 pwl(0 {vddhv} {t_fall} {vddhv} {t_fall+t_drop} 0)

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
xgip vdd hvload 0 casc gmbias gip mixer_group
xgin vdd hvload 0 casc gmbias gin mixer_group
xgqp vdd hvload 0 casc gmbias gqp mixer_group
xgqn vdd hvload 0 casc gmbias gqn mixer_group

.control
set num_threads=1
save v(casc) v(vddhv) v(xcasc.stop) v(xcasc.vpump) i(vhv) i(vpvddhv) i(vpload)
save v(xcasc.pwip) v(xcasc.pwin) v(xcasc.pwqp) v(xcasc.pwqn) v(xcasc.nwt) v(xcasc.nip) v(xcasc.nin) v(xcasc.nqp) v(xcasc.nqn) v(xcasc.nwprep) v(xcasc.prep) v(xcasc.bd) v(xcasc.sd) v(xcasc.g)

tran 10p $&t_end 0 20p

* Currents are means over four LO periods, because the LO edges move charge
* in and out of the rail through the load's capacitance.
let half = vdd_level / 2
meas tran settled_vcasc avg v(casc) from=590n to=$&t_fall
meas tran settled_vpump avg v(xcasc.vpump) from=590n to=$&t_fall
meas tran trip_v find v(vddhv) when v(xcasc.stop)=$&half rise=1
meas tran trip_t when v(xcasc.stop)=$&half rise=1
let trip_ns = 1e9 * (trip_t - t_fall)
let t_check = t_fall + 100e-9
let t_window = t_check + 2e-9
meas tran vcasc_100ns avg v(casc) from=$&t_check to=$&t_window
meas tran vpump_100ns avg v(xcasc.vpump) from=$&t_check to=$&t_window
meas tran rail_100ns avg i(vhv) from=$&t_check to=$&t_window
meas tran block_100ns avg i(vpvddhv) from=$&t_check to=$&t_window
meas tran load_100ns avg i(vpload) from=$&t_check to=$&t_window
let t_late = t_end - 2e-9
meas tran vcasc_end avg v(casc) from=$&t_late to=$&t_end
meas tran load_end avg i(vpload) from=$&t_late to=$&t_end
let rail_100ns_ua = 1e6 * rail_100ns
let block_100ns_ua = 1e6 * block_100ns
let load_100ns_ua = 1e6 * load_100ns
let load_end_ua = 1e6 * load_end
print settled_vcasc settled_vpump trip_v trip_ns vcasc_100ns vpump_100ns vcasc_end
print rail_100ns_ua block_100ns_ua load_100ns_ua load_end_ua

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
let falling = time gt t_fall
let junction_collapse_v = vecmax(j_all * falling - 10 * (1 - falling))
print junction_v junction_collapse_v
.endc
.end
