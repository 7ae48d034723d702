* Output balun, lumped, Q = 8 on both windings at 2 GHz

* The kit has no inductor model, so the windings are ideal L with the series
* loss that gives Q = 8 at 2 GHz. The primary is two coupled halves around the
* centre tap, so common-mode current sees only their leakage.
.subckt balun p n ct rf gnd

* primary halves, 5 nH differential
lpa p pa 1.5625n                          ; 2 x 1.5625 nH x (1 + 0.6) = 5 nH
rpa pa ct 3.93                            ; 2 pi 2 GHz x 5 nH / 8, half each
lpb ct pb 1.5625n
rpb pb n 3.93

* secondary to the 50 ohm load
ls rf sx 1.2n                             ; turns the 50 ohm load into about 200 ohm at the primary
rs sx gnd 1.885                           ; 2 pi 2 GHz x 1.2 nH / 8

kab lpa lpb 0.6
kas lpa ls 0.716                          ; whole primary to secondary k = 0.716 x sqrt(2 / 1.6) = 0.8
kbs lpb ls 0.716

* tuning: with the extracted core's output admittance at 8 units (0.69 pF
* and 245 uS differential, gain bench's block runs at tt) the primary
* resonates at fLO + fbb; the 0.25 pF drawn for the planned 0.6 pF put it at
* 1969 MHz
xcp p n cap_cmim w=10.6u l=10.6u          ; 0.17 pF
xcs rf gnd cap_cmim w=37.9u l=37.9u       ; 2.15 pF
.ends balun
