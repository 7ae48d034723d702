Cascode gate feed loop, step response with the pump running
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/casc_bias.sp

.param flo=2e9 tlo={1/flo} t_start=5n t_step=605n t_release=635n t_end=765n step=10u
.csparam t_step={t_step} t_release={t_release} t_end={t_end}

* mixer load stand-in
.include bench/casc_load.sp

* supplies through 1 ohm
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
vhv hvsource 0 {vddhv}
rhv hvsource vddhv 1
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
xcasc vdd vddhv 0 en icasc vcm loip loin loqp loqn casc casc_bias

* load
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

* load step on vcasc once the pump has settled, 1 ns edges
istep casc 0 pulse(0 {step} {t_step} 1n 1n {t_release-t_step-1n} 1)

.control
set num_threads=1
save v(casc)
tran 10p $&t_end 0 10p

* levels before the step, under it and after it
let before_from = t_step - 20e-9
let under_from = t_release - 10e-9
let after_from = t_end - 20e-9
meas tran v_before avg v(casc) from=$&before_from to=$&t_step
meas tran v_under avg v(casc) from=$&under_from to=$&t_release
meas tran v_after avg v(casc) from=$&after_from to=$&t_end
let step_mv = 1e3 * (v_before - v_under)

* dip under the held level after the step, overshoot past the final level
* after the release. The pump's ripple of a few mV rides on vcasc, so the level is read
* from 1 ns averages.
let window = 1e-9
let lowest = v_under
let highest = v_after
let t_at = t_step
while t_at lt t_end - window
  let t_next = t_at + window
  meas tran piece avg v(casc) from=$&t_at to=$&t_next
  if t_at lt t_release
    if piece lt lowest
      let lowest = piece
    end
  else
    if piece gt highest
      let highest = piece
    end
  end
  let t_at = t_next
end
let dip_mv = 1e3 * (v_under - lowest)
let overshoot_mv = 1e3 * (highest - v_after)
let overshoot_pct = 100 * overshoot_mv / step_mv
echo "step_mv = $&step_mv"
echo "dip_mv = $&dip_mv"
echo "overshoot_mv = $&overshoot_mv"
echo "overshoot_pct = $&overshoot_pct"
.endc
.end
