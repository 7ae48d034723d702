* Stand-ins for the LO chain and the segment enables, for bench development

* LO low leaves the switch inverters' inputs low, so every switched node stays high.
.subckt lo_chain vdd gnd lo s0 s1 s2 s4 d0 d1 d2 d4
xn1 n1 lo gnd gnd sg13_lv_nmos w=2u l=0.13u
xp1 n1 lo vdd vdd sg13_lv_pmos w=4u l=0.13u
xn2 n2 n1 gnd gnd sg13_lv_nmos w=6u l=0.13u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=12u l=0.13u
xn3 n3 n2 gnd gnd sg13_lv_nmos w=18u l=0.13u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=36u l=0.13u
xg0 vdd gnd n3 s0 d0 gate k=1
xg1 vdd gnd n3 s1 d1 gate k=1
xg2 vdd gnd n3 s2 d2 gate k=2
xg4 vdd gnd n3 s4 d4 gate k=4
.ends

* NOR of the inverted LO and the inverted enable
.subckt gate vdd gnd a en y k=1
xib enb en gnd gnd sg13_lv_nmos w=1u l=0.13u
xipb enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xna y a gnd gnd sg13_lv_nmos w={8u*k} l=0.13u
xnb y enb gnd gnd sg13_lv_nmos w={8u*k} l=0.13u
xpa m a vdd vdd sg13_lv_pmos w={32u*k} l=0.13u
xpb y enb m vdd sg13_lv_pmos w={32u*k} l=0.13u
.ends

.subckt seg_enable vdd gnd en g1 g2 g4 s0 s1 s2 s4
xb0 vdd gnd en s0 buffer
xb1 vdd gnd g1 s1 buffer
xb2 vdd gnd g2 s2 buffer
xb4 vdd gnd g4 s4 buffer
.ends

.subckt buffer vdd gnd a y
xn1 m a gnd gnd sg13_lv_nmos w=1u l=0.13u
xp1 m a vdd vdd sg13_lv_pmos w=2u l=0.13u
xn2 y m gnd gnd sg13_lv_nmos w=1u l=0.13u
xp2 y m vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends
