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
* Every terminal of the LV switches stays between the two flying nodes, vddhv
* and vpump, so they see at most the clock's lift of about 0.85 vdd.
xcip nip dip cap_cmim w=14.1u l=14.1u                       ; 300 fF, about five times the top plate's own load
xcin nin din cap_cmim w=14.1u l=14.1u
xcqp nqp dqp cap_cmim w=14.1u l=14.1u
xcqn nqn dqn cap_cmim w=14.1u l=14.1u
xres vpump gnd cap_cmim w=36.5u l=36.5u                     ; 2 pF reservoir

* charging switches
* A node that has just delivered its charge falls below vddhv before its
* switch recharges it, so no well can sit on vddhv. Each switch has its own
* isolated p-well, which two selectors hold at the lower of its node and
* vddhv.
xnip nip nin vddhv pwip sg13_lv_nmos w=3u l=0.13u          ; LV, an hv switch left vcasc 0.3 V low at 200 ns at slow
xnin nin nip vddhv pwin sg13_lv_nmos w=3u l=0.13u
xnqp nqp nqn vddhv pwqp sg13_lv_nmos w=3u l=0.13u
xnqn nqn nqp vddhv pwqn sg13_lv_nmos w=3u l=0.13u
xsnip1 pwip nin nip pwip sg13_lv_nmos w=1u l=0.13u         ; well to the node while it charges
xsnip2 pwip nip vddhv pwip sg13_lv_nmos w=1u l=0.13u       ; well to vddhv while the node is lifted
xsnin1 pwin nip nin pwin sg13_lv_nmos w=1u l=0.13u
xsnin2 pwin nin vddhv pwin sg13_lv_nmos w=1u l=0.13u
xsnqp1 pwqp nqn nqp pwqp sg13_lv_nmos w=1u l=0.13u
xsnqp2 pwqp nqp vddhv pwqp sg13_lv_nmos w=1u l=0.13u
xsnqn1 pwqn nqp nqn pwqn sg13_lv_nmos w=1u l=0.13u
xsnqn2 pwqn nqn vddhv pwqn sg13_lv_nmos w=1u l=0.13u
xisoip pwip vddhv gnd isolbox w=8u l=6u
xisoin pwin vddhv gnd isolbox w=8u l=6u
xisoqp pwqp vddhv gnd isolbox w=8u l=6u
xisoqn pwqn vddhv gnd isolbox w=8u l=6u
xtpip pwip vddhv gnd rhigh w=0.5u l=36u                    ; about 100 kohm, holds the well while both selectors are off
xtpin pwin vddhv gnd rhigh w=0.5u l=36u
xtpqp pwqp vddhv gnd rhigh w=0.5u l=36u
xtpqn pwqn vddhv gnd rhigh w=0.5u l=36u

* transfer switches
* They share one n-well, which the selectors hold at the highest flying node.
* While one doubler's nodes cross, a node of the other doubler sits at its
* top, so the well stays there and a rising node finds it already up. Wells
* that fell back to vpump every cycle forward-biased by 0.4 V at fast while
* the pump was still charging vcasc.
xpip nip nin vpump nwt sg13_lv_pmos w=4u l=0.13u           ; LV, an hv PMOS passed about 0.3 mA with 0.77 V across it at slow
xpin nin nip vpump nwt sg13_lv_pmos w=4u l=0.13u
xpqp nqp nqn vpump nwt sg13_lv_pmos w=4u l=0.13u
xpqn nqn nqp vpump nwt sg13_lv_pmos w=4u l=0.13u
xsnwip nwt nin nip nwt sg13_lv_pmos w=4u l=0.13u           ; well to the node while it is the high one of its pair
xsnwin nwt nip nin nwt sg13_lv_pmos w=4u l=0.13u
xsnwqp nwt nqn nqp nwt sg13_lv_pmos w=4u l=0.13u
xsnwqn nwt nqp nqn nwt sg13_lv_pmos w=4u l=0.13u
xsnwv nwt prep vpump nwt sg13_hv_pmos w=1u l=0.45u          ; well to vpump while the pump is not pumping, when the nodes fall below it
xtnwt nwt vpump gnd rhigh w=0.5u l=36u

* resting level of vpump
* xprep holds vpump at vddhv whenever the pump is not pumping: while stopped,
* and with en high and the LO stopped, when the feed and stack would
* otherwise draw vpump below vddhv. It lets go only once vpump stands 0.16
* to 0.26 V above vddhv (slow to fast), where xdsen, a quarter of xdref,
* outruns its sink.
* From rest the pump lifts vpump past that against xprep's 2 to 4 kohm, and the
* loop then snaps off. Its well follows the higher of vddhv and vpump, since
* either can lead on a supply ramp or a collapse.
xprep vpump prep vddhv nwprep sg13_hv_pmos w=4u l=0.45u
xsprep1 nwprep vpump vddhv nwprep sg13_hv_pmos w=1u l=0.45u ; well to vddhv while vpump is below it
xsprep2 nwprep g vpump nwprep sg13_hv_pmos w=1u l=0.45u     ; well to vpump as soon as vpump passes vddhv
xdref g g vddhv vddhv sg13_hv_pmos w=4u l=1u
xdsen prep g vpump vpump sg13_hv_pmos w=1u l=1u
xgsink g vddhv gnd gnd sg13_hv_nmos w=0.3u l=5u              ; 1.7 to 2.9 uA, needs neither vdd nor the bias
xpsink prep vddhv gnd gnd sg13_hv_nmos w=0.3u l=5u
xpstop prep stop gnd gnd sg13_hv_nmos w=1u l=0.45u

* clamp while stopped
* A lost vddhv leaves about 60 pC on vcasc, which would let the off
* transconductors feed the dead rail. At 5 mA xclamp takes it in about 12 ns.
xclamp vcasc stop gnd gnd sg13_hv_nmos w=250u l=0.45u ng=25 ; 5 mA at 1.08 V of gate drive and 0.5 V at slow

* bias current
xref ibias ibias vdd vdd sg13_lv_pmos w=32u l=1u ng=4             ; takes the bias_core current, about 100 uA
xrefn nref ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=2             ; half
xnd nref nref gnd gnd sg13_lv_nmos w=16u l=0.5u ng=4              ; 4 um fingers in every NMOS of the mirror
xnsink s1 nref gnd gnd sg13_lv_nmos w=40u l=0.5u ng=10             ; 2.5 times nref, wide for headroom at s1
xnboost bcas nref gnd gnd sg13_lv_nmos w=8u l=0.5u ng=2              ; half of nref, sets where the boost gives way
xnbcas bd run bcas gnd sg13_hv_nmos w=10u l=0.45u            ; keeps vpump off the LV sink, and no boost while stopped

* stack feed
* The stack is fed from vpump by xboost, a mirror of xbd whose current is the
* sink's half of nref less a copy of the stack current. The feed therefore
* gives 20 times the sink current while vcasc is low and holds the stack near
* nref once it has settled. This loop, not the filter alone, sets how fast vcasc
* reaches its level after the LO starts and recovers from the cascodes' charge.
xsrep sd vcasc x gnd sg13_hv_nmos w=1.5u l=0.45u             ; half the stack current, as a copy of xrep
xsd sd sd vpump vpump sg13_hv_pmos w=8u l=1u                 ; wide, so xsrep keeps its drain headroom with vpump low
xsm bd sd vpump vpump sg13_hv_pmos w=8u l=1u
xbd bd bd vpump vpump sg13_hv_pmos w=1u l=0.45u
xboost vcasc bd vpump vpump sg13_hv_pmos w=20u l=0.45u ng=5     ; 20 times xbd, as much as the pump carries at slow above its release level
xfeedoff bd prep vpump vpump sg13_hv_pmos w=2u l=0.45u        ; feed off until the pump pumps, so it never loads xprep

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
cwprep prep gnd 5f

* n-wells to the substrate, estimated
* The kit models no plain n-well junction. At the isolbox card's n-well
* figures, about 60 um2 and 35 um of edge for the transfer switches' well and
* 20 um2 and 18 um for xprep's.
cnwt nwt gnd 20f
cnwprep nwprep gnd 10f
.ends casc_bias
