Up-converter supply and enable sequences with the LO running
.include circuit/upconverter.sp
.include bench/balun.sp

.param flo=2e9 fbb={flo/64} amp=0.1 tlo={1/flo} trec={1/fbb} t_off=5n t_on=25n t_record=650n
.csparam vdd_level={vdd} t_stop={t_record+trec} t_window={t_record} f_usb={flo+fbb}

* supplies through 1 ohm
vlv lvsource 0 {vdd}
rlv lvsource vdd 1
vhv hvsource 0 {vddhv}
rhv hvsource vddhv 1

* enables, all segments on, en toggled off and on again
ven enx 0 pwl(0 {vdd} {t_off} {vdd} {t_off+1n} 0 {t_on} 0 {t_on+1n} {vdd})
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

.control
set num_threads=1
save v(rf) v(vdd) v(vddhv) i(vlv) i(vhv) i(vprobep) i(vproben) v(xdut.vcasc)

* en toggled while the LO runs
tran 1p $&t_stop 0 5p
meas tran off_vddhv_ma avg i(vhv) from=15n to=25n
meas tran off_vdd_ma avg i(vlv) from=15n to=25n
let off_vddhv_ma = -1000 * off_vddhv_ma
let off_vdd_ma = -1000 * off_vdd_ma
print off_vddhv_ma off_vdd_ma

* wanted line over the last baseband period, single-bin DFT
linearize v(rf)
let window = time ge t_window
let phase = 2 * pi * f_usb * time
let line_re = 2 * mean(v(rf) * cos(phase) * window) / mean(window)
let line_im = 2 * mean(v(rf) * sin(phase) * window) / mean(window)
let usb_after_dbm = 10 * log10((line_re^2 + line_im^2) / 100 / 1e-3)
print usb_after_dbm

* vddhv absent, vdd up, en high, LO running
* Current pushed into the unpowered rail counts positive.
alter @ven[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter vhv dc = 0
tran 5p 60n 0
meas tran into_vddhv_ma avg i(vhv) from=40n to=60n
meas tran hv_absent_vcasc avg v(xdut.vcasc) from=40n to=60n
let into_vddhv_ma = 1000 * into_vddhv_ma
print into_vddhv_ma hv_absent_vcasc
.endc
.end
