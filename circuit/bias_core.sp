* Bias core: beta multiplier with start-up, threshold-referenced transconductor bias, enable
.subckt bias_core vdd vddhv gnd en ivcm icasc

* beta multiplier
* PMOS fingers stay at 8 um or less, because the kit's model gives a wrong threshold
* above about 15 um a finger.
xm1 n1 n1 gnd gnd sg13_lv_nmos w=2u l=0.3u        ; 1/4 of the vcm_ref device at 1/4 of its current, so gm tracks
xm2 p n1 nr gnd sg13_lv_nmos w=8u l=0.3u          ; K = 4
xr1 nr gnd gnd rppd w=1u l=22.8u                  ; about 6 kohm, set for ivcm = 78 uA at tt
xm3 n1 p vdd vdd sg13_lv_pmos w=16u l=1u ng=2     ; long L for mirror accuracy
xm4 p p vdd vdd sg13_lv_pmos w=16u l=1u ng=2

* start-up
* det sits near vdd while the core runs. At zero current, or after en rises, the weak
* pull-down takes it low and xinj pushes current into n1 until the core takes over.
* The long pull-down keeps its gate on vdd and is switched on its drain side, because
* forming its channel from en lifted det about 0.25 V above vdd at the fast corner.
xdet det p vdd vdd sg13_lv_pmos w=2u l=0.5u       ; small gate area, so p rising barely kicks det
xpull_en det en tail gnd sg13_lv_nmos w=0.15u l=0.13u
xpull tail vdd gnd gnd sg13_lv_nmos w=0.15u l=20u  ; about 1 uA
xhold det en vdd vdd sg13_lv_pmos w=0.3u l=0.13u  ; keeps the kick off while disabled
xinj n1 det vdd vdd sg13_lv_pmos w=1u l=0.5u

* enable
xeninv_p enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xeninv_n enb en gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xoff_p p en vdd vdd sg13_lv_pmos w=1u l=0.13u
xoff_n n1 enb gnd gnd sg13_lv_nmos w=1u l=0.13u

* transconductor bias
* The signal current of a transconductor is v / (R + 1/gm) with R of rppd, so
* its bias must follow the same, or the modulation index moves with the
* corner. A near-threshold Vgs over rppd does: the beta multiplier's
* 1/(mu R^2) gave a DC index of 0.53 at tt and 0.70 at slow, this branch gives
* 0.40 to 0.45 over the corners and crossings (bench bias). The beta multiplier
* only feeds the stack and starts the core.
xvb st p vdd vdd sg13_lv_pmos w=16u l=1u ng=2          ; one beta unit into the stack
xd2 st st sm gnd sg13_lv_nmos w=20u l=1u ng=4          ; low density, so Vgs sits near Vth
xd1 sm sm gnd gnd sg13_lv_nmos w=20u l=1u ng=4
xf q st rv gnd sg13_lv_nmos w=16u l=1u ng=2            ; follower, takes xd2's Vgs back off
xrv rv gnd gnd rppd w=1u l=28.5u                       ; about 7.5 kohm, sets ivcm near 105 uA at tt
xq q q vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xoff_q q en vdd vdd sg13_lv_pmos w=1u l=0.13u

* outputs
xout_vcm ivcm q vdd vdd sg13_lv_pmos w=48u l=1u ng=6   ; 3 x xq
xout_casc mid n1 gnd gnd sg13_lv_nmos w=10u l=0.3u ng=5   ; 5 x xm1, 100 uA for a stiff vcasc
xcasc icasc vdd mid gnd sg13_hv_nmos w=100u l=0.45u ng=10 ; shields xout_casc from vddhv, wide so mid stays up at slow

* gate line decoupling
xcp vdd p cap_cmim w=26u l=26u                    ; about 1 pF
xcn n1 gnd cap_cmim w=26u l=26u

.ends
