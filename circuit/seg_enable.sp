* Segment enable decode
.subckt seg_enable vdd gnd en g1 g2 g4 s0 s1 s2 s4

* segment 0 follows en
xb0n enb en gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xb0p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs0n s0 enb gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1     $ static load, four small inverters
xs0p s0 enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* segment 1, en and g1
xa1n n1 en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xb1n b1 g1 n1 gnd sg13_lv_nmos w=2u l=0.13u ng=1
xa1p b1 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb1p b1 g1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs1n s1 b1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xs1p s1 b1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* segment 2, en and g2
xa2n n2 en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xb2n b2 g2 n2 gnd sg13_lv_nmos w=2u l=0.13u ng=1
xa2p b2 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb2p b2 g2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs2n s2 b2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xs2p s2 b2 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* segment 4, en and g4
xa4n n4 en gnd gnd sg13_lv_nmos w=2u l=0.13u ng=1
xb4n b4 g4 n4 gnd sg13_lv_nmos w=2u l=0.13u ng=1
xa4p b4 en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xb4p b4 g4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xs4n s4 b4 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=1
xs4p s4 b4 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

.ends seg_enable
