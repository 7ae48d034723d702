Up-converter idle with the LO pins held at 0 V
.include circuit/upconverter.sp
.include bench/balun.sp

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

* baseband at its common mode, 100 ohm a pin
ecm cm 0 vcm 0 1
vip sip cm 0
vin sin cm 0
vqp sqp cm 0
vqn sqn cm 0
rip sip bbip 100
rin sin bbin 100
rqp sqp bbqp 100
rqn sqn bbqn 100

* LO pins held at 0 V through 100 ohm, which must leave every pair off
vloip nloip 0 0
vloin nloin 0 0
vloqp nloqp 0 0
vloqn nloqn 0 0
rloip nloip loip 100
rloin nloin loin 100
rloqp nloqp loqp 100
rloqn nloqn loqn 100

xdut vdd vddhv 0 en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm upconverter

xbalun outp outn vddhv rf 0 balun
rload rf 0 50

.control
save i(vlv) i(vhv) v(xdut.vcasc)
tran 50p 100n 90n
let lo_absent_vddhv_ma = -1000 * mean(i(vhv))
let lo_absent_vdd_ma = -1000 * mean(i(vlv))
let lo_absent_vcasc = mean(v(xdut.vcasc))
print lo_absent_vddhv_ma lo_absent_vdd_ma lo_absent_vcasc
.endc
.end
