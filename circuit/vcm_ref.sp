* Replica of one transconductor position at 1/64 of its current
.subckt vcm_ref vdd gnd ibias vcm

* replica stack
* The mixer position at 8 units is a 512u/0.3u device in 8 um fingers on 8 rppd 4u/1.9u in parallel,
* over a 256u/0.13u switch that carries two devices. Each line below is that size scaled
* by the ratio in its comment, so a mixer change is a one-line edit here.
xgm ibias ibias deg gnd sg13_lv_nmos w=8u l=0.3u   ; 1/64 of 512u, one 8 um finger as in the mixer
xdeg deg sw gnd rppd w=0.5u l=1.94u                ; 64 x the 8 parallel units, w/8 so the contact share matches, l fitted within 0.01 % at tt
xsw sw vdd gnd gnd sg13_lv_nmos w=2u l=0.13u       ; 1/128 of 256u, one device's share

* output filter
xrf ibias vcm gnd rppd w=1u l=19u                  ; about 5 kohm, carries no DC current
xcf vcm gnd cap_cmim w=36u l=36u                   ; about 2 pF

.ends
