Transconductor bias and modulation index at full scale, one frozen LO state
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/mixer_path.sp

.param amp=0.1 vcasc_bias={vddhv+0.25}
.csparam amp={amp}

* supplies through 1 ohm
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
vhv hvsource 0 {vddhv}
rhv hvsource vddhv 1
ven enx 0 {vdd}
ren enx en 1k

* bias as on the chip
xbias vdd vddhv 0 en ivcm icasc bias_core
vivcm ivcm ivcm_probe 0
xvcm vdd 0 ivcm_probe vcm vcm_ref
rcasc vddhv icasc 1k

* I path frozen with pair A on in every segment (drive line high pulls the
* switched node low)
* The cascode gate comes from the bench at its boosted level, because the
* pumped bias needs the LO.
vcasc vcascx 0 {vcasc_bias}
rcascg vcascx vcasc 100
vpair_on on 0 {vdd}
vpair_off off 0 0
xmix vdd 0 vcasc bbp bbn outp outn on on on on off off off off mixer_path
vprobep vddhv outp 0
vproben vddhv outn 0

* baseband, 100 ohm a pin around vcm, differential step set per run
ecm cm 0 vcm 0 1
vbbp sp cm 0
vbbn sn cm 0
rbbp sp bbp 100
rbbn sn bbn 100

.control
set num_threads=1
op
let vcm_v = v(vcm)
let idle_ma = 1000 * i(vprobep)
let ivcm_ua = 1e6 * i(vivcm)
print vcm_v idle_ma ivcm_ua
set idle = "$&idle_ma"

* crest: bbp up and bbn down by the full scale
alter vbbp dc = $&amp
alter vbbn dc = -$&amp
op
let crest_ma = 1000 * i(vprobep)
let trough_ma = 1000 * i(vproben)
let index_up = crest_ma / $idle - 1
let index_down = 1 - trough_ma / $idle
let index_dc = index_up
if index_down > index_up
  let index_dc = index_down
end
let gm_eff_ms = (crest_ma - trough_ma) / (2 * amp)
print crest_ma trough_ma index_up index_down index_dc gm_eff_ms
.endc
.end
