Cascode gate pump start with the LO, from the settled bias
.include circuit/bias_core.sp
.include circuit/vcm_ref.sp
.include circuit/casc_bias.sp

* The bias has settled and the LO is stopped at the operating point, as at
* the end of every start-up case, and the LO starts through its sources'
* delay. 300 ns of LO cover the slowest start seen (about 160 ns at slow).
.param t_lo=10n tlo=0.5n t_end=310n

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
save vcasc vivcm#branch vicasc#branch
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
if (ivcm_ua lt 20) | (ivcm_ua gt 200) | (icasc_ua lt 5)
  echo "pump_bias_dead = 1"
end

* first sample after the LO starts from which vcasc stays within 10 mV of
* its final value
let vc = v(vcasc)
let last = length(time) - 1
let vcasc_end = vc[last]
let away = (abs(vc - vcasc_end) gt 0.01) * (time ge lo_start)
let k = vecmax(index * away)
let pump_ns = 1e9 * (time[k] - lo_start)
print vcasc_end pump_ns
.endc
.end
