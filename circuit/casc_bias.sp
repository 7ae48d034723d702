* Cascode gate bias, a small drop below vddhv
.subckt casc_bias vddhv gnd ibias vcasc

* drop and reservoir
* Turning the cascodes on draws their channel charge from vcasc, so it is held
* by low resistance and a large MIM rather than a high-ohm filter.
xdrop vddhv ibias gnd rppd w=4u l=2.81u     ; about 200 ohm, 20 mV at 100 uA
xfilt ibias vcasc gnd rppd w=4u l=0.5u      ; about 50 ohm, no DC current
xcf1 vcasc gnd cap_cmim w=81.6u l=81.6u     ; about 10 pF each
xcf2 vcasc gnd cap_cmim w=81.6u l=81.6u
.ends
