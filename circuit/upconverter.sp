* Transmit up-converter, top level

.subckt upconverter vdd vddhv gnd en g1 g2 g4 bbip bbin bbqp bbqn loip loin loqp loqn outp outn vcm

* bias
xbias vdd vddhv gnd en ivcm icasc bias_core
xvcm vdd gnd ivcm vcm vcm_ref
xcasc vdd vddhv gnd en icasc vcm loip loin loqp loqn vcasc casc_bias

* segment enables
xlodet vdd gnd en loip loin loqp loqn ens lo_detect
xenable vdd gnd ens g1 g2 g4 s0 s1 s2 s4 seg_enable

* LO chains, one per phase
xloip vdd gnd loip s0 s1 s2 s4 ia0 ia1 ia2 ia4 lo_chain
xloin vdd gnd loin s0 s1 s2 s4 ib0 ib1 ib2 ib4 lo_chain
xloqp vdd gnd loqp s0 s1 s2 s4 qa0 qa1 qa2 qa4 lo_chain
xloqn vdd gnd loqn s0 s1 s2 s4 qb0 qb1 qb2 qb4 lo_chain

* mixer paths
* The Q path drives the outputs crossed, so out = I.LO_I - Q.LO_Q and the
* wanted line is the upper sideband.
xmixi vdd gnd vcasc bbip bbin outp outn ia0 ia1 ia2 ia4 ib0 ib1 ib2 ib4 mixer_path
xmixq vdd gnd vcasc bbqp bbqn outn outp qa0 qa1 qa2 qa4 qb0 qb1 qb2 qb4 mixer_path

* input kick filter
* The transconductor sources jump with every LO edge and kick charge back
* into the gates, so each baseband pin holds a local reservoir.
xkip bbip gnd cap_cmim w=26u l=26u        ; 1 pF
xkin bbin gnd cap_cmim w=26u l=26u
xkqp bbqp gnd cap_cmim w=26u l=26u
xkqn bbqn gnd cap_cmim w=26u l=26u

* supply decoupling
* The LO chains draw their current in sharp peaks at every edge, so the LV
* rail has its own charge on chip.
xdlv1 vdd gnd cap_cmim w=130u l=130u      ; 25 pF
xdlv2 vdd gnd cap_cmim w=130u l=130u      ; 25 pF
xdhv vddhv gnd cap_cmim w=116u l=116u     ; 20 pF

* wire-load estimates
cwop outp gnd 40f                         ; output lines to the balun pads
cwon outn gnd 40f
cwens ens gnd 10f                         ; detector to the segment enables
cwia0 ia0 gnd 15f
cwia1 ia1 gnd 15f
cwia2 ia2 gnd 25f
cwia4 ia4 gnd 40f
cwib0 ib0 gnd 15f
cwib1 ib1 gnd 15f
cwib2 ib2 gnd 25f
cwib4 ib4 gnd 40f
cwqa0 qa0 gnd 15f
cwqa1 qa1 gnd 15f
cwqa2 qa2 gnd 25f
cwqa4 qa4 gnd 40f
cwqb0 qb0 gnd 15f
cwqb1 qb1 gnd 15f
cwqb2 qb2 gnd 25f
cwqb4 qb4 gnd 40f
cwbip bbip gnd 30f
cwbin bbin gnd 30f
cwbqp bbqp gnd 30f
cwbqn bbqn gnd 30f
.ends upconverter
