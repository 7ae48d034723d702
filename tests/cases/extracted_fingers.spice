* hand-written in the form of a Magic extraction, for tests/merge.test
.subckt cell vdd gnd in out bias
X0 out in mid gnd sg13_lv_nmos ad=1.52p pd=8.38u as=2.72p ps=16.68u w=8u l=0.3u pre_layout=0
X1 mid in out gnd sg13_lv_nmos ad=2.72p pd=16.68u as=1.52p ps=8.38u w=8u l=0.3u pre_layout=0
X2 out in mid gnd sg13_lv_nmos w=16u l=0.3u ng=2
X3 out bias mid gnd sg13_lv_nmos w=8u l=0.3u
X4 out in mid gnd sg13_lv_nmos w=8u l=0.5u
X5 gnd gnd gnd gnd sg13_lv_nmos ad=1.52p pd=8.38u as=0.9n ps=4.2m w=8u l=0.3u pre_layout=0
X6 mid tail gnd rppd l=1.9u w=2u
X7 tail mid gnd rppd l=1.9u w=2u
X8 mid tail gnd rppd l=2.5u w=2u
Cw0 out gnd 1.5e-15
Rfloat0 net_1 0 1e15
.ends cell
