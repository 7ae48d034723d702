* Cascode gate bias above vddhv, from an LO-clocked charge pump

* One phase of the pump clock. Every LO pin sees the same input inverter.
.subckt casc_clock vdd gnd lo stop drive
xinn lob lo gnd gnd sg13_lv_nmos w=0.5u l=0.13u            ; small, about 2 fF more on the LO pin
xinp lob lo vdd vdd sg13_lv_pmos w=1u l=0.13u

* lo and not stop
xnan gated lob gnd gnd sg13_lv_nmos w=1u l=0.13u
xnbn gated stop gnd gnd sg13_lv_nmos w=1u l=0.13u
xnap mid stop vdd vdd sg13_lv_pmos w=4u l=0.13u             ; series pair, twice the inverter width
xnbp gated lob mid vdd sg13_lv_pmos w=4u l=0.13u

* drivers
xd1n gatedb gated gnd gnd sg13_lv_nmos w=2.5u l=0.13u
xd1p gatedb gated vdd vdd sg13_lv_pmos w=5u l=0.13u
xd2n drive gatedb gnd gnd sg13_lv_nmos w=8u l=0.13u ng=4    ; edges about 50 ps into the flying cap
xd2p drive gatedb vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4
.ends casc_clock

.subckt casc_bias vdd vddhv gnd en ibias vcm loip loin loqp loqn vcasc

* vddhv detector
* hvlow stays high while vddhv is missing. The pump must not run then, because
* a pumped vcasc would let the off transconductors feed the dead vddhv rail.
xhvdet hvlow vddhv gnd gnd sg13_hv_nmos w=0.5u l=0.45u     ; trips near 0.7 V of vddhv
xhvpull hvlow gnd vdd vdd sg13_lv_pmos w=0.15u l=5u        ; about 1 uA

* pump run control
xenn enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xenp enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xrna run enb gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xrnb run hvlow gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xrpa runmid hvlow vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xrpb run enb runmid vdd sg13_lv_pmos w=1.2u l=0.13u
xstn stop run gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xstp stop run vdd vdd sg13_lv_pmos w=1u l=0.13u

* pump clocks, one per LO phase
xckip vdd gnd loip stop dip casc_clock
xckin vdd gnd loin stop din casc_clock
xckqp vdd gnd loqp stop dqp casc_clock
xckqn vdd gnd loqn stop dqn casc_clock

* charge pump
* Two cross-coupled doublers, one on the I phases and one on the Q phases, so
* vpump gets four charge packets a LO period and every phase drives equal load.
* The charging NMOS sit in an isolated p-well tied to vddhv, so their threshold
* carries no body effect and the clock's lift turns them on from rest. The
* isolating n-well is on vddhv too and the substrate on gnd, so neither well
* junction can forward-bias. A flying node below vddhv is lifted by its own
* switch's drain junction, which conducts only into the node. Every terminal
* of the LV switches stays between the two flying nodes, vddhv and vpump, so
* they see at most the clock's lift of about 0.85 vdd.
xcip nip dip cap_cmim w=14.1u l=14.1u                       ; 300 fF, about five times the top plate's own load
xcin nin din cap_cmim w=14.1u l=14.1u
xcqp nqp dqp cap_cmim w=14.1u l=14.1u
xcqn nqn dqn cap_cmim w=14.1u l=14.1u
xnip nip nin vddhv vddhv sg13_lv_nmos w=3u l=0.13u              ; LV, an hv switch in the isolated well left vcasc 0.3 V low at 200 ns at slow
xnin nin nip vddhv vddhv sg13_lv_nmos w=3u l=0.13u
xnqp nqp nqn vddhv vddhv sg13_lv_nmos w=3u l=0.13u
xnqn nqn nqp vddhv vddhv sg13_lv_nmos w=3u l=0.13u
xiso vddhv vddhv gnd isolbox w=30u l=20u                    ; one isolated well for the four switches and xprep
xpip nip nin vpump vpump sg13_lv_pmos w=4u l=0.13u              ; LV, an hv PMOS passed about 0.3 mA with 0.77 V across it at slow
xpin nin nip vpump vpump sg13_lv_pmos w=4u l=0.13u
xpqp nqp nqn vpump vpump sg13_lv_pmos w=4u l=0.13u
xpqn nqn nqp vpump vpump sg13_lv_pmos w=4u l=0.13u
xres vpump gnd cap_cmim w=36.5u l=36.5u                     ; 2 pF reservoir

* resting level of vpump without the LO
* vpump must rest within about an LV threshold of vddhv, so the LV transfer
* switches see no more than the clock's lift on the first edges.
xprep vddhv vddhv vpump vddhv sg13_lv_nmos w=2u l=0.13u             ; in the isolated well

* discharge while stopped
* The reservoir and the filter would hold their charge for tens of microseconds
* after a stop. A restart would then lift a latched flying node far above
* vpump, and a lost vddhv would leave vcasc high over the dead rail. While stop
* is high xdump drains vpump down to where xprep holds it, at the cost of a
* standby current of about 25 uA from vddhv, and xclamp grounds vcasc.
xdump vpump stop gnd gnd sg13_hv_nmos w=1.2u l=1u               ; 13, 25 and 37 uA standby at slow, tt and fast, vpump at 1.21 V 200 ns after a stop at fast
xclamp vcasc stop gnd gnd sg13_hv_nmos w=10u l=0.45u            ; vcasc under 50 mV 200 ns after a stop at tt and fast, too weak at slow (0.90 V)

* bias current
xref ibias ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=4             ; takes the bias_core current, about 100 uA
xrefn nref ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=2             ; half
xnd nref nref gnd gnd sg13_lv_nmos w=16u l=0.5u ng=4              ; 4 um fingers in every NMOS of the mirror
xnsink s1 nref gnd gnd sg13_lv_nmos w=40u l=0.5u ng=10             ; 2.5 times nref, wide for headroom at s1
xnboost bcas nref gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2              ; half of nref, sets where the boost gives way
xnbcas bd vdd bcas gnd sg13_hv_nmos w=10u l=0.45u            ; keeps vpump off the LV sink

* stack feed
* The stack is fed from vpump by xboost, a mirror of xbd whose current is the
* sink's half of nref less a copy of the stack current. The feed therefore
* gives 40 times the sink current while vcasc is low and holds the stack near
* nref once it has settled. This loop, not the filter alone, sets how fast vcasc
* reaches its level after the LO starts and recovers from the cascodes' charge.
xsrep sd vcasc x gnd sg13_hv_nmos w=1.5u l=0.45u             ; half the stack current, as a copy of xrep
xsd sd sd vpump vpump sg13_hv_pmos w=8u l=1u                 ; wide, so xsrep keeps its drain headroom with vpump low
xsm bd sd vpump vpump sg13_hv_pmos w=8u l=1u
xbd bd bd vpump vpump sg13_hv_pmos w=1u l=0.45u
xboost vcasc bd vpump vpump sg13_hv_pmos w=40u l=0.45u ng=5     ; 40 times xbd, about 0.5 mA at slow to charge the filter

* level stack
* s1 sits one LV threshold below vcm. xshift adds back the crest and the
* saturation margin, so x is the transconductor's drain level, and xrep adds
* one cascode Vgs on top. An rppd drop carried by the bias current was tried
* for the shift and moved 0.4 V over the corners.
xfol vdd vcm s1 gnd sg13_lv_nmos w=16u l=0.3u ng=2                ; 8 um fingers and L as in the transconductor
xshift x x s1 gnd sg13_lv_nmos w=64u l=0.3u ng=8                  ; weak inversion, about 0.35 V nearly flat over corners, carries xrep and xsrep
xrep vcasc vcasc x gnd sg13_hv_nmos w=3u l=0.45u            ; about the crest current density of a 75 um unit cascode

* filter
* The cascodes take about 1.2 pC from vcasc when the LO starts, a sag of about
* 28 mV on 45 pF that the stack feed then recovers.
xcf1 vcasc gnd cap_cmim w=100u l=100u                       ; 15 pF each
xcf2 vcasc gnd cap_cmim w=100u l=100u
xcf3 vcasc gnd cap_cmim w=100u l=100u

* wire-load estimates
cwip nip gnd 5f
cwin nin gnd 5f
cwqp nqp gnd 5f
cwqn nqn gnd 5f
cwpump vpump gnd 20f
.ends casc_bias
