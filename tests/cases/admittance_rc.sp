* Known output admittance for the admittance run's known-answer test: the
* IP's ports with 2 kohm from outp to outn and 1 pF from each to ground,
* 0.5 mS + j 2 pi f 0.5 pF differential, and a pump node for the deck's .ic

.param vdd=1.2 vddhv=1.5

.subckt pump_node gnd
rpump vpump gnd 1k
.ends pump_node

.subckt rc_ip vdd vddhv gnd en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm
rdiff outp outn 2k
cp outp gnd 1p
cn outn gnd 1p
rvcm vcm gnd 1k
xcasc gnd pump_node
.ends rc_ip
