* The cells of bench gain
* mixer_path, extracted by the project
* mixer_path
.subckt mixer_path vdd gnd vcasc bbp bbn outp outn a0 a1 a2 a4 b0 b1 b2 b4
.ends mixer_path
