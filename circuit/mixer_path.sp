* Switched-transconductance mixer path: segments of 1, 1, 2 and 4 units

* One segment of k units. Every device is drawn k times wider (never m=k) so
* that each segment takes its own mismatch draw.
.subckt mixer_unit vdd gnd vcasc bbp bbn outp outn la lb da_p da_n ra_p ra_n k=1

* pair A, steers straight
xgap da_p bbp ra_p gnd sg13_lv_nmos w={64u*k} l=0.3u ng={8*k}   ; width from output power at typical, 8 um fingers as in vcm_ref, L 0.3 um against the 2 nm length spread
xgan da_n bbn ra_n gnd sg13_lv_nmos w={64u*k} l=0.3u ng={8*k}
xrap ra_p sa gnd rppd w={4u*k} l=1.9u                           ; about 140 ohm a unit, under 0.1 V drop for more gain
xran ra_n sa gnd rppd w={4u*k} l=1.9u

* pair B, same gates, steers crossed
xgbp db_p bbp rb_p gnd sg13_lv_nmos w={64u*k} l=0.3u ng={8*k}
xgbn db_n bbn rb_n gnd sg13_lv_nmos w={64u*k} l=0.3u ng={8*k}
xrbp rb_p sb gnd rppd w={4u*k} l=1.9u
xrbn rb_n sb gnd rppd w={4u*k} l=1.9u

* switch inverters on the pair source nodes
xsan sa la gnd gnd sg13_lv_nmos w={32u*k} l=0.13u ng={4*k}      ; about 19 ohm a unit at typical, small against the degeneration
xsap sa la vdd vdd sg13_lv_pmos w={16u*k} l=0.13u ng={2*k}      ; only lifts the node past cut-off, carries no signal
xsbn sb lb gnd gnd sg13_lv_nmos w={32u*k} l=0.13u ng={4*k}
xsbp sb lb vdd vdd sg13_lv_pmos w={16u*k} l=0.13u ng={2*k}

* cascodes, one per drain
* A shared cascode would let the off device of the other pair conduct in
* reverse from vdd into the summing node, so every drain has its own.
xcap outp vcasc da_p gnd sg13_hv_nmos w={75u*k} l=0.45u ng={6*k} ; wide, so the source stays high enough for the transconductor at the crest
xcan outn vcasc da_n gnd sg13_hv_nmos w={75u*k} l=0.45u ng={6*k}
xcbp outn vcasc db_p gnd sg13_hv_nmos w={75u*k} l=0.45u ng={6*k}
xcbn outp vcasc db_n gnd sg13_hv_nmos w={75u*k} l=0.45u ng={6*k}
.ends mixer_unit

.subckt mixer_path vdd gnd vcasc bbp bbn outp outn a0 a1 a2 a4 b0 b1 b2 b4

* Pair A's drain and degeneration nets of each segment are named here, in the
* path itself, so that the extraction keeps the same names and a testbench
* can probe them in either netlist.
xseg0 vdd gnd vcasc bbp bbn outp outn a0 b0 da0_p da0_n ra0_p ra0_n mixer_unit k=1
xseg1 vdd gnd vcasc bbp bbn outp outn a1 b1 da1_p da1_n ra1_p ra1_n mixer_unit k=1
xseg2 vdd gnd vcasc bbp bbn outp outn a2 b2 da2_p da2_n ra2_p ra2_n mixer_unit k=2
xseg4 vdd gnd vcasc bbp bbn outp outn a4 b4 da4_p da4_n ra4_p ra4_n mixer_unit k=4
.ends mixer_path
