* Mixer load stand-in for the cascode gate benches
* One switched pair of one path at eight units. Both sides of the pair are
* merged, so a group holds 16 unit cascodes (1.2 mm of gate). Four groups, one
* per LO phase, give the mixer's 4.8 mm, and two of them conduct at any time.
* LO low leaves the switched node high, as in the mixer.
.subckt mixer_group vdd vddhv gnd vcasc bias drive
xcascode vddhv vcasc drain gnd sg13_hv_nmos w=1200u l=0.45u ng=96
xgm drain bias deg gnd sg13_lv_nmos w=1024u l=0.3u ng=128
xdeg deg sw gnd rppd w=64u l=1.9u
xswn sw drive gnd gnd sg13_lv_nmos w=256u l=0.13u ng=32
xswp sw drive vdd vdd sg13_lv_pmos w=128u l=0.13u ng=16
.ends mixer_group
