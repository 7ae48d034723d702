* LO activity detector: en passes to the segments only while every LO pin toggles

* One node a pin for each level: a charger lifts it while the pin sits at
* that level, and a leak of about 2 uA drains it, so both nodes of a pin stay
* high only while the pin keeps toggling. A pin held at any level takes en
* from the segments 5.7 to 17.8 ns later (ff -30 C to ss 85 C), at least 11
* LO periods.
.subckt lo_pin_watch vdd gnd lo high low
xin lob lo gnd gnd sg13_lv_nmos w=0.5u l=0.13u       ; the pump clock's input inverter, so every pin sees the same
xip lob lo vdd vdd sg13_lv_pmos w=1u l=0.13u
xin2 lobb lob gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xip2 lobb lob vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xch high lob vdd vdd sg13_lv_pmos w=0.5u l=0.13u    ; recharges its node within a half period
xcl low lobb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xlh high vdd gnd gnd sg13_lv_nmos w=0.15u l=10u     ; leak, needs no bias, 1.8 to 2.1 uA at 0.6 V over the corners
xll low vdd gnd gnd sg13_lv_nmos w=0.15u l=10u
xkh high gnd cap_cmim w=4.6u l=4.6u                  ; 32 fF, sets the hold time with the leak
xkl low gnd cap_cmim w=4.6u l=4.6u
.ends lo_pin_watch

.subckt lo_nand4 vdd gnd a b c d y
xpa y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpb y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpc y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xpd y d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xna y a m1 gnd sg13_lv_nmos w=1u l=0.13u
xnb m1 b m2 gnd sg13_lv_nmos w=1u l=0.13u
xnc m2 c m3 gnd sg13_lv_nmos w=1u l=0.13u
xnd m3 d gnd gnd sg13_lv_nmos w=1u l=0.13u
.ends lo_nand4

.subckt lo_detect vdd gnd en loip loin loqp loqn ens
xwip vdd gnd loip hip lip lo_pin_watch
xwin vdd gnd loin hin lin lo_pin_watch
xwqp vdd gnd loqp hqp lqp lo_pin_watch
xwqn vdd gnd loqn hqn lqn lo_pin_watch

* every node high
xni vdd gnd hip lip hin lin yi lo_nand4
xnq vdd gnd hqp lqp hqn lqn yq lo_nand4
xoi lo_ok yi gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xoq lo_ok yq gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xpi om yi vdd vdd sg13_lv_pmos w=1u l=0.13u
xpq lo_ok yq om vdd sg13_lv_pmos w=1u l=0.13u

* en and lo_ok, for seg_enable
xan ensb en am gnd sg13_lv_nmos w=1u l=0.13u
xbn am lo_ok gnd gnd sg13_lv_nmos w=1u l=0.13u
xap ensb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xbp ensb lo_ok vdd vdd sg13_lv_pmos w=1u l=0.13u
xen ens ensb gnd gnd sg13_lv_nmos w=1u l=0.13u          ; drives seg_enable's four gates
xep ens ensb vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends lo_detect
