LO chain and segment enable testbench

.include ../circuit/seg_enable.sp
.include ../circuit/lo_chain.sp

* mixer switch inverter, k units, with its switched source node
.subckt switch_load vdd gnd d sw k=1
xn sw d gnd gnd sg13_lv_nmos w={32u*k} l=0.13u ng={4*k}
xp sw d vdd vdd sg13_lv_pmos w={16u*k} l=0.13u ng={2*k}
csw sw gnd {80f*k}
.ends switch_load

* LO and static pins
vlo lo_src 0 pulse(0 {vdd} 0.2n 25p 25p 225p 500p)
vlo_off lo_off_src 0 0
vhigh high_src 0 {vdd}
rhigh high_src high 1k
rlow 0 low 1k

* A and B share one supply, so that comparing their delays is not
* confused by different supply droop. Each has its own current probe.
vsa sa 0 {vdd}
rsa sa vddab 1
vma vddab vdda 0
vmb vddab vddb 0

* A: all segments enabled
rloa lo_src lo_a 100
xsa vdda 0 high high high high sa0 sa1 sa2 sa4 seg_enable
xla vdda 0 lo_a sa0 sa1 sa2 sa4 da0 da1 da2 da4 lo_chain
xwa0 vdda 0 da0 swa0 switch_load k=1
xwa1 vdda 0 da1 swa1 switch_load k=1
xwa2 vdda 0 da2 swa2 switch_load k=2
xwa4 vdda 0 da4 swa4 switch_load k=4

* B: segment 0 alone
rlob lo_src lo_b 100
xsb vddb 0 high low low low sb0 sb1 sb2 sb4 seg_enable
xlb vddb 0 lo_b sb0 sb1 sb2 sb4 db0 db1 db2 db4 lo_chain
xwb0 vddb 0 db0 swb0 switch_load k=1
xwb1 vddb 0 db1 swb1 switch_load k=1
xwb2 vddb 0 db2 swb2 switch_load k=2
xwb4 vddb 0 db4 swb4 switch_load k=4

* C: LO held low, all segments enabled
vsc sc 0 {vdd}
rsc sc vddc 1
rloc lo_off_src lo_c 100
xsc vddc 0 high high high high sc0 sc1 sc2 sc4 seg_enable
xlc vddc 0 lo_c sc0 sc1 sc2 sc4 dc0 dc1 dc2 dc4 lo_chain
xwc0 vddc 0 dc0 swc0 switch_load k=1
xwc1 vddc 0 dc1 swc1 switch_load k=1
xwc2 vddc 0 dc2 swc2 switch_load k=2
xwc4 vddc 0 dc4 swc4 switch_load k=4

* D: en low, LO running
vsd sd 0 {vdd}
rsd sd vddd 1
rlod lo_src lo_d 100
xsd vddd 0 low high high high sd0 sd1 sd2 sd4 seg_enable
xld vddd 0 lo_d sd0 sd1 sd2 sd4 dd0 dd1 dd2 dd4 lo_chain
xwd0 vddd 0 dd0 swd0 switch_load k=1
xwd1 vddd 0 dd1 swd1 switch_load k=1
xwd2 vddd 0 dd2 swd2 switch_load k=2
xwd4 vddd 0 dd4 swd4 switch_load k=4

.control
save lo_a lo_b v(xla.lob) v(xlb.lob) da0 da1 da2 da4 swa0 swa1 swa2 swa4 db0 swb0
+ db1 db2 db4 swb1 swb2 swb4 dc0 dc1 dc2 dc4 swc0 swc1 swc2 swc4
+ dd0 dd1 dd2 dd4 swd0 swd1 swd2 swd4 vdda vddc sa i(vma) i(vsc)
tran 1p 3.2n

* Every measure has its own name and its raw print is discarded, so a
* measure that fails leaves a missing vector and an error, never a stale value.

* thresholds from the supply actually applied
let vdd_run = v(sa)[0]
let v_mid = 0.5*vdd_run
let v_lo = 0.2*vdd_run
let v_hi = 0.8*vdd_run
let period = 500p

* reference edges at the lo pin, after the start-up cycles
meas tran t_lo_rise when v(lo_a)=$&v_mid rise=1 td=2.1n > /dev/null
meas tran t_lo_fall when v(lo_a)=$&v_mid fall=1 td=$&t_lo_rise > /dev/null
meas tran lo_rise trig v(lo_a) val=$&v_lo rise=1 td=2.1n targ v(lo_a) val=$&v_hi rise=1 td=2.1n > /dev/null
let x = lo_rise*1e12
echo "lo_pin_rise_ps = $&x"

* per segment: delays, edges and duty
let delay_d_on = vector(4)
let delay_d_off = vector(4)
let delay_sw_on = vector(4)
let delay_sw_off = vector(4)
let i = 0
foreach k 0 1 2 4
  meas tran t_d_rise_$k when v(da$k)=$&v_mid rise=1 td=$&t_lo_rise > /dev/null
  meas tran t_d_fall_$k when v(da$k)=$&v_mid fall=1 td=$&t_lo_fall > /dev/null
  meas tran t_sw_fall_$k when v(swa$k)=$&v_mid fall=1 td=$&t_lo_rise > /dev/null
  meas tran t_sw_rise_$k when v(swa$k)=$&v_mid rise=1 td=$&t_lo_fall > /dev/null
  meas tran d_rise_$k trig v(da$k) val=$&v_lo rise=1 td=$&t_lo_rise targ v(da$k) val=$&v_hi rise=1 td=$&t_lo_rise > /dev/null
  meas tran d_fall_$k trig v(da$k) val=$&v_hi fall=1 td=$&t_lo_fall targ v(da$k) val=$&v_lo fall=1 td=$&t_lo_fall > /dev/null
  meas tran sw_fall_$k trig v(swa$k) val=$&v_hi fall=1 td=$&t_lo_rise targ v(swa$k) val=$&v_lo fall=1 td=$&t_lo_rise > /dev/null
  meas tran sw_rise_$k trig v(swa$k) val=$&v_lo rise=1 td=$&t_lo_fall targ v(swa$k) val=$&v_hi rise=1 td=$&t_lo_fall > /dev/null
  let delay_d_on[i] = (t_d_rise_$k - t_lo_rise)*1e12
  let delay_d_off[i] = (t_d_fall_$k - t_lo_fall)*1e12
  let delay_sw_on[i] = (t_sw_fall_$k - t_lo_rise)*1e12
  let delay_sw_off[i] = (t_sw_rise_$k - t_lo_fall)*1e12
  let x = delay_sw_on[i]
  echo "sw{$k}_on_delay_ps = $&x"
  let x = delay_sw_off[i]
  echo "sw{$k}_off_delay_ps = $&x"
  let x = d_rise_$k*1e12
  echo "d{$k}_rise_ps = $&x"
  let x = d_fall_$k*1e12
  echo "d{$k}_fall_ps = $&x"
  let x = sw_rise_$k*1e12
  echo "sw{$k}_rise_ps = $&x"
  let x = sw_fall_$k*1e12
  echo "sw{$k}_fall_ps = $&x"
  let x = 100*(t_d_fall_$k - t_d_rise_$k)/period
  echo "d{$k}_duty_pct = $&x"
  let x = 100*(t_sw_rise_$k - t_sw_fall_$k)/period
  echo "sw{$k}_duty_pct = $&x"
  let i = i + 1
end

* worst spread across segments, either edge
let x = vecmax(delay_d_on) - vecmin(delay_d_on)
let y = vecmax(delay_d_off) - vecmin(delay_d_off)
let spread = x
if y > x
  let spread = y
end
echo "d_spread_ps = $&spread"
let x = vecmax(delay_sw_on) - vecmin(delay_sw_on)
let y = vecmax(delay_sw_off) - vecmin(delay_sw_off)
let spread = x
if y > x
  let spread = y
end
echo "sw_spread_ps = $&spread"

* power of chain A with its switch inverters, two whole periods
let p_a = v(vdda)*i(vma)
meas tran power_a avg p_a from=2.1n to=3.1n > /dev/null
let x = power_a*1e3
echo "power_mw = $&x"

* input inverter and segment 0 with every segment on (A) and with segment 0 alone (B)
meas tran t_sa_on when v(xla.lob)=$&v_mid fall=1 td=$&t_lo_rise > /dev/null
meas tran t_sa_off when v(xla.lob)=$&v_mid rise=1 td=$&t_lo_fall > /dev/null
meas tran t_sb_on when v(xlb.lob)=$&v_mid fall=1 td=$&t_lo_rise > /dev/null
meas tran t_sb_off when v(xlb.lob)=$&v_mid rise=1 td=$&t_lo_fall > /dev/null
meas tran t_db_rise when v(db0)=$&v_mid rise=1 td=$&t_lo_rise > /dev/null
meas tran t_swb_fall when v(swb0)=$&v_mid fall=1 td=$&t_lo_rise > /dev/null
let x = (t_sa_on - t_lo_rise)*1e12
echo "shared_delay_ps = $&x"
let x = (t_sb_on - t_lo_rise)*1e12
echo "shared_delay_seg0_ps = $&x"
let x = abs(t_sb_on - t_sa_on)*1e12
let y = abs(t_sb_off - t_sa_off)*1e12
let shift = x
if y > x
  let shift = y
end
echo "shared_shift_ps = $&shift"
let x = delay_d_on[0]
echo "d0_delay_ps = $&x"
let x = (t_db_rise - t_lo_rise)*1e12
echo "d0_delay_seg0_ps = $&x"
let x = (t_swb_fall - t_lo_rise)*1e12
echo "sw0_on_delay_seg0_ps = $&x"

* static levels: LO held low (C), segments 1, 2, 4 off (B), en low (D)
let d_worst = 0
let sw_worst = vdd_run
foreach node dc0 dc1 dc2 dc4 db1 db2 db4 dd0 dd1 dd2 dd4
  meas tran top_$node max v($node) from=0.2n to=3.2n > /dev/null
  if top_$node > d_worst
    let d_worst = top_$node
  end
end
foreach node swc0 swc1 swc2 swc4 swb1 swb2 swb4 swd0 swd1 swd2 swd4
  meas tran bottom_$node min v($node) from=0.2n to=3.2n > /dev/null
  if bottom_$node < sw_worst
    let sw_worst = bottom_$node
  end
end
let x = d_worst*1e3
echo "off_d_max_mv = $&x"
let x = (vdd_run - sw_worst)*1e3
echo "off_sw_drop_mv = $&x"
let ok = 0
if d_worst < 0.1*vdd_run
  if sw_worst > 0.9*vdd_run
    let ok = 1
  end
end
echo "off_leak_ok = $&ok"

* idle power with the LO held low
let p_c = -v(vddc)*i(vsc)
meas tran idle_c avg p_c from=2.1n to=3.1n > /dev/null
let x = idle_c*1e6
echo "idle_uw = $&x"
.endc

.end
