DC current of each mixer_path segment at one frozen LO state
* one segment's pair A on at a time, set per run by alterparam
.param on0=0 on1=0 on2=0 on4=0

* supplies through 1 ohm
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
vhv hvsource 0 {vddhv}
rhv hvsource vddhv 1

* cascode gate near the level that casc_bias holds at tt, behind its 50 ohm filter
vcasc cascsource 0 1.6
rcasc cascsource vcasc 50

* baseband pins at the typical vcm, 100 ohm each
vcm cm 0 0.555
rbbp cm bbp 100
rbbn cm bbn 100

* LO drive lines through 100 ohm; a pin held low leaves its pair off
va0 a0source 0 {vdd * on0}
va1 a1source 0 {vdd * on1}
va2 a2source 0 {vdd * on2}
va4 a4source 0 {vdd * on4}
ra0 a0source a0 100
ra1 a1source a1 100
ra2 a2source a2 100
ra4 a4source a4 100
rb0 0 b0 100
rb1 0 b1 100
rb2 0 b2 100
rb4 0 b4 100

* outputs return to vddhv as through the balun's centre tap
vprobep vddhv outp 0
vproben vddhv outn 0

xdut vdd 0 vcasc bbp bbn outp outn a0 a1 a2 a4 b0 b1 b2 b4 mixer_path

.control
set num_threads=1
save i(vprobep) i(vproben)

foreach segment 0 1 2 4
  alterparam on0 = 0
  alterparam on1 = 0
  alterparam on2 = 0
  alterparam on4 = 0
  alterparam on$segment = 1
  reset
  op
  * segment current in mA
  let current = (i(vprobep) + i(vproben)) * 1000
  set seg$segment = "$&current"
  echo "seg$segment = $&current"
end

* each segment against its share of the eight units
let unit = ($seg0 + $seg1 + $seg2 + $seg4) / 8
let error = vector(4)
let error[0] = abs($seg0 / unit - 1)
let error[1] = abs($seg1 / unit - 1)
let error[2] = abs($seg2 / (2 * unit) - 1)
let error[3] = abs($seg4 / (4 * unit) - 1)
let ratio_error_pct = 100 * vecmax(error)
echo "unit_ma = $&unit"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end
