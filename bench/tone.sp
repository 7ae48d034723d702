Up-converter at maximum gain, full-scale baseband tone at fLO/64
.include circuit/upconverter.sp
.include bench/balun.sp

.param flo=2e9 fbb={flo/64} amp=0.1 tlo={1/flo} trec={1/fbb} tsettle=10n
.csparam amp={amp}

* cascode gate pump
* vpump starts near its running level, because the vcasc filter would take over
* 1.5 us to charge from the LO start.
.ic v(xdut.xcasc.vpump)={vddhv+0.6*vdd}
.save v(xdut.xcasc.vpump) v(xdut.xmixi.xseg4.da_p)
.csparam tlo={tlo}

* supplies through 1 ohm
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
vhv hvsource 0 {vddhv}
rhv hvsource vddhv 1

* static enables, all segments on
ven enx 0 {vdd}
ren enx en 1k
vg1 g1x 0 {vdd}
rg1 g1x g1 1k
vg2 g2x 0 {vdd}
rg2 g2x g2 1k
vg4 g4x 0 {vdd}
rg4 g4x g4 1k

* baseband, 100 ohm per pin, centred on vcm by the filter's common-mode loop
ecm cm 0 vcm 0 1
vip sip cm sin(0 {amp} {fbb} 0 0 90)
vin sin cm sin(0 {amp} {fbb} 0 0 270)
vqp sqp cm sin(0 {amp} {fbb} 0 0 0)
vqn sqn cm sin(0 {amp} {fbb} 0 0 180)
rip sip bbip 100
rin sin bbin 100
rqp sqp bbqp 100
rqn sqn bbqn 100

* quadrature LO, 25 ps edges through 100 ohm, Q lagging I
vloip nloip 0 pulse(0 {vdd} 0 25p 25p {tlo/2-25p} {tlo})
vloin nloin 0 pulse(0 {vdd} {tlo/2} 25p 25p {tlo/2-25p} {tlo})
vloqp nloqp 0 pulse(0 {vdd} {tlo/4} 25p 25p {tlo/2-25p} {tlo})
vloqn nloqn 0 pulse(0 {vdd} {3*tlo/4} 25p 25p {tlo/2-25p} {tlo})
rloip nloip loip 100
rloin nloin loin 100
rloqp nloqp loqp 100
rloqn nloqn loqn 100

xdut vdd vddhv 0 en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm upconverter

* balun and load, with 0 V probes on the output pins
vprobep outp balp 0
vproben outn baln 0
xbalun balp baln vddhv rf 0 balun
rload rf 0 50

.tran 1p {tsettle+trec} {tsettle} 5p

.control
save v(rf) v(vdd) v(vddhv) v(vcm) i(vlv) i(vhv) i(vprobep) i(vproben)
save v(xdut.vcasc)
save @n.xdut.xmixi.xseg4.xgap.nsg13_lv_nmos[vds] @n.xdut.xmixi.xseg4.xgap.nsg13_lv_nmos[vdss] @n.xdut.xmixi.xseg4.xgap.nsg13_lv_nmos[ids]
save @n.xdut.xmixi.xseg4.xcap.nsg13_hv_nmos[vds] @n.xdut.xmixi.xseg4.xcap.nsg13_hv_nmos[vdss]
run

* operating point over the record
meas tran vcm avg v(vcm)
meas tran vcasc avg v(xdut.vcasc)
meas tran vdd_pin avg v(vdd)
let crest_margin = vdd_pin - vcm - amp
print crest_margin

* least Vds - Vdsat over the tone, segment 4 of the I path, pair A positive side
* A device counts only while it carries a third of its peak current, because
* the off half of the LO period has no meaning for saturation.
let gm_vds = @n.xdut.xmixi.xseg4.xgap.nsg13_lv_nmos[vds]
let gm_vdss = @n.xdut.xmixi.xseg4.xgap.nsg13_lv_nmos[vdss]
let gm_ids = @n.xdut.xmixi.xseg4.xgap.nsg13_lv_nmos[ids]
let casc_vds = @n.xdut.xmixi.xseg4.xcap.nsg13_hv_nmos[vds]
let casc_vdss = @n.xdut.xmixi.xseg4.xcap.nsg13_hv_nmos[vdss]
let off = gm_ids lt (vecmax(gm_ids) / 3)
let gm_margin = gm_vds - gm_vdss + 10 * off
let casc_margin = casc_vds - casc_vdss + 10 * off
let margin_gm_mv = 1000 * vecmin(gm_margin)
let margin_casc_mv = 1000 * vecmin(casc_margin)
let on_share = 1 - mean(off)
print margin_gm_mv margin_casc_mv on_share

* boosted cascode gate
meas tran vpump avg v(xdut.xcasc.vpump)
let record_start = time[0]
let record_end = time[length(time) - 1]
let first_end = record_start + tlo
let last_start = record_end - tlo
meas tran vcasc_first avg v(xdut.vcasc) from=$&record_start to=$&first_end
meas tran vcasc_last avg v(xdut.vcasc) from=$&last_start to=$&record_end
let dvcasc_mv = 1000 * abs(vcasc_last - vcasc_first)
let gm_drain_max_v = vecmax(v(xdut.xmixi.xseg4.da_p))
print vcasc dvcasc_mv gm_drain_max_v

* one baseband period, 1 ps grid, for tone_post.tcl
linearize v(rf) v(vdd) v(vddhv) i(vlv) i(vhv) i(vprobep) i(vproben)
let vrf = v(rf)
let v_vdd = v(vdd)
let v_vddhv = v(vddhv)
let i_vdd = -i(vlv)
let i_vddhv = -i(vhv)
let i_outp = -i(vprobep)
let i_outn = -i(vproben)
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata tone.dat vrf i_vdd i_vddhv v_vdd v_vddhv i_outp i_outn

* LO absent: LO pins held at 0 V must leave every pair off
* The operating point of this second analysis starts vcasc at 1.69 V, above
* vddhv, and it takes about 50 ns to settle, so the current is read after 90 ns.
alter @vloip[pulse] = [ 0 0 0 25p 25p 225p 500p ]
alter @vloin[pulse] = [ 0 0 0 25p 25p 225p 500p ]
alter @vloqp[pulse] = [ 0 0 0 25p 25p 225p 500p ]
alter @vloqn[pulse] = [ 0 0 0 25p 25p 225p 500p ]
tran 50p 100n 90n
let lo_absent_vddhv_ma = -1000 * mean(i(vhv))
let lo_absent_vdd_ma = -1000 * mean(i(vlv))
print lo_absent_vddhv_ma lo_absent_vdd_ma
.endc
.end
