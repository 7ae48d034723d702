Up-converter at maximum gain, full-scale baseband tone at fLO/64
.include circuit/upconverter.sp
.include bench/balun.sp

.param flo=2e9 fbb={flo/64} amp=0.1 tlo={1/flo} trec={1/fbb} tsettle=20n
.csparam amp={amp}

* cascode gate pump
* vpump starts at its running level, because vcasc would take about 150 ns at
* slow to settle from rest. From the pumped state vcasc still moves 5 to
* 10 mV to its running level, with a time constant near 7 ns at tt and near
* 20 ns at slow, so the record starts after 20 ns of settling.
.ic v(xdut.xcasc.vpump)={vddhv+0.8*vdd}

* LO detector
* A running LO keeps its nodes at vdd, and they are held there. An .ic on
* them left the operating point unsolved at fast; the tone_rest and
* lo_stopped records run the detector free.
vhold_hip xdut.xlodet.hip 0 {vdd}
vhold_lip xdut.xlodet.lip 0 {vdd}
vhold_hin xdut.xlodet.hin 0 {vdd}
vhold_lin xdut.xlodet.lin 0 {vdd}
vhold_hqp xdut.xlodet.hqp 0 {vdd}
vhold_lqp xdut.xlodet.lqp 0 {vdd}
vhold_hqn xdut.xlodet.hqn 0 {vdd}
vhold_lqn xdut.xlodet.lqn 0 {vdd}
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
* loip and loqn start high, as a running LO has them at t = 0. With every pin
* low at the operating point the cascodes took their channel charge from vcasc
* at the first edge, and vcasc was still recovering over the record.
vloip nloip 0 pulse({vdd} 0 {tlo/2} 25p 25p {tlo/2-25p} {tlo})
vloin nloin 0 pulse(0 {vdd} {tlo/2} 25p 25p {tlo/2-25p} {tlo})
vloqp nloqp 0 pulse(0 {vdd} {tlo/4} 25p 25p {tlo/2-25p} {tlo})
vloqn nloqn 0 pulse({vdd} 0 {tlo/4} 25p 25p {tlo/2-25p} {tlo})
rloip nloip loip 100
rloin nloin loin 100
rloqp nloqp loqp 100
rloqn nloqn loqn 100

xdut vdd vddhv 0 en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm upconverter

* shadow devices
* Copies of segment 4's pair A transconductors and positive cascode in the I
* path, whose terminals follow the real ones through VCVS copies. They give
* Vdsat and current by net voltages alone, which an extracted path still has.
esgp sgp 0 bbip 0 1
esdp sdp 0 xdut.xmixi.da4_p 0 1
essp ssp 0 xdut.xmixi.ra4_p 0 1
esgn sgn 0 bbin 0 1
esdn sdn 0 xdut.xmixi.da4_n 0 1
essn ssn 0 xdut.xmixi.ra4_n 0 1
escg scg 0 xdut.vcasc 0 1
escd scd 0 outp 0 1
xshadow_p sdp sgp ssp 0 sg13_lv_nmos w=256u l=0.3u ng=32
xshadow_n sdn sgn ssn 0 sg13_lv_nmos w=256u l=0.3u ng=32
xshadow_c scd scg sdp 0 sg13_hv_nmos w=300u l=0.45u ng=24

* balun and load, with 0 V probes on the output pins
vprobep outp balp 0
vproben outn baln 0
xbalun balp baln vddhv rf 0 balun
rload rf 0 50

.tran 1p {tsettle+trec} {tsettle} 5p

.control
save v(rf) v(vdd) v(vddhv) v(vcm) i(vlv) i(vhv) i(vprobep) i(vproben)
save v(xdut.vcasc) v(xdut.xcasc.vpump)
save v(sgp) v(sdp) v(ssp)
save @n.xshadow_p.nsg13_lv_nmos[vds] @n.xshadow_p.nsg13_lv_nmos[vdss] @n.xshadow_p.nsg13_lv_nmos[ids]
save @n.xshadow_n.nsg13_lv_nmos[ids]
save @n.xshadow_c.nsg13_hv_nmos[vds] @n.xshadow_c.nsg13_hv_nmos[vdss]
run

* operating point over the record
meas tran vcm avg v(vcm)
meas tran vcasc avg v(xdut.vcasc)
meas tran vdd_pin avg v(vdd)
let crest_margin = vdd_pin - vcm - amp
print crest_margin

* least Vds - Vdsat over the tone, from the shadow devices
* A device counts only while it carries a third of its peak current, because
* the off half of the LO period has no meaning for saturation.
let gm_vds = @n.xshadow_p.nsg13_lv_nmos[vds]
let gm_vdss = @n.xshadow_p.nsg13_lv_nmos[vdss]
let gm_ids = @n.xshadow_p.nsg13_lv_nmos[ids]
let casc_vds = @n.xshadow_c.nsg13_hv_nmos[vds]
let casc_vdss = @n.xshadow_c.nsg13_hv_nmos[vdss]
let off = gm_ids lt (vecmax(gm_ids) / 3)
let gm_margin = gm_vds - gm_vdss + 10 * off
let casc_margin = casc_vds - casc_vdss + 10 * off
let margin_gm_mv = 1000 * vecmin(gm_margin)
let margin_casc_mv = 1000 * vecmin(casc_margin)
let on_share = 1 - mean(off)
print margin_gm_mv margin_casc_mv on_share

* peak modulation index
* The pair's sum current holds still while the pair is on, so half of it is
* the bias of one transconductor.
let pair_sum = gm_ids + @n.xshadow_n.nsg13_lv_nmos[ids]
let pair_on = pair_sum gt (0.9 * vecmax(pair_sum))
let bias_ma = 1000 * mean(pair_sum * pair_on) / mean(pair_on) / 2
let index_up = 1000 * vecmax(gm_ids) / bias_ma - 1
let index_down = 1 - 1000 * vecmin(gm_ids + 1 - pair_on) / bias_ma
let index_peak = index_up
if index_down > index_up
  let index_peak = index_down
end
print bias_ma index_peak

* worst voltage across two terminals of the transconductor, bulk at ground
let gm_high = v(sdp)
let gm_high = gm_high + (v(sgp) - gm_high) * (v(sgp) gt gm_high)
let gm_high = gm_high + (v(ssp) - gm_high) * (v(ssp) gt gm_high)
let gm_low = 0 * v(sdp)
let gm_low = gm_low + (v(sdp) - gm_low) * (v(sdp) lt gm_low)
let gm_low = gm_low + (v(ssp) - gm_low) * (v(ssp) lt gm_low)
let stress_gm_v = vecmax(gm_high - gm_low)
print stress_gm_v

* boosted cascode gate
meas tran vpump avg v(xdut.xcasc.vpump)
let record_start = time[0]
let record_end = time[length(time) - 1]
let first_end = record_start + tlo
let last_start = record_end - tlo
meas tran vcasc_first avg v(xdut.vcasc) from=$&record_start to=$&first_end
meas tran vcasc_last avg v(xdut.vcasc) from=$&last_start to=$&record_end
let dvcasc_mv = 1000 * abs(vcasc_last - vcasc_first)
let gm_drain_max_v = vecmax(v(sdp))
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

.endc
.end
