* mixer_path stand-in: one device line per cascode, couplings as Magic writes them
.subckt mixer_path vdd gnd vcasc bbp bbn outp outn a0 a1 a2 a4 b0 b1 b2 b4
X0 outp vcasc da0_p gnd sg13_hv_nmos w=12.5u l=0.45u
X1 outn vcasc da0_n gnd sg13_hv_nmos w=12.5u l=0.45u
X2 outn vcasc xseg0_db_p gnd sg13_hv_nmos w=12.5u l=0.45u
X3 outp vcasc xseg0_db_n gnd sg13_hv_nmos w=12.5u l=0.45u
X4 outp vcasc da1_p gnd sg13_hv_nmos w=12.5u l=0.45u
X5 outn vcasc da1_n gnd sg13_hv_nmos w=12.5u l=0.45u
X6 outn vcasc xseg1_db_p gnd sg13_hv_nmos w=12.5u l=0.45u
X7 outp vcasc xseg1_db_n gnd sg13_hv_nmos w=12.5u l=0.45u
X8 outp vcasc da2_p gnd sg13_hv_nmos w=12.5u l=0.45u
X9 outn vcasc da2_n gnd sg13_hv_nmos w=12.5u l=0.45u
X10 outn vcasc xseg2_db_p gnd sg13_hv_nmos w=12.5u l=0.45u
X11 outp vcasc xseg2_db_n gnd sg13_hv_nmos w=12.5u l=0.45u
X12 outp vcasc da4_p gnd sg13_hv_nmos w=12.5u l=0.45u
X13 outn vcasc da4_n gnd sg13_hv_nmos w=12.5u l=0.45u
X14 outn vcasc xseg4_db_p gnd sg13_hv_nmos w=12.5u l=0.45u
X15 outp vcasc xseg4_db_n gnd sg13_hv_nmos w=12.5u l=0.45u
Cw1 da0_p outp 2.4e-15
Cw2 outp da4_p 9.6e-15
Cw3 outp da4_p 0.4f
Cw4 da2_n outn 6.2e-15
Cw5 outn xseg1_db_p 2.9e-15
Cw6 outp vcasc 6.0e-14
Cw7 outp gnd 2.5e-14
Cw8 outp outn 1.9e-14
.ends mixer_path
