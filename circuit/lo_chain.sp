* LO buffer chain, one phase
.subckt lo_chain vdd gnd lo s0 s1 s2 s4 d0 d1 d2 d4

* Segment K is drawn at K times the unit (segment 0 is one unit), with the
* fingers scaled too. Each segment tapers up through its own two inverters, so
* the input inverter sees the same load whatever is enabled. With a single
* inverter there the gate's enable-dependent input capacitance still reached
* the shared node through Miller coupling and moved the delay with the setting.
*
* The gate is a NOR of the inverted LO and the inverted enable. Its PMOS header
* is static and about 9 times wider than the LO PMOS, so the stack pulls up
* nearly as hard as the LO PMOS alone. A disabled segment holds dK low and its
* header node at ground, so the mixer's switched nodes stay high and no charge
* left on the header node kicks dK.
*
* A device of K times the width and fingers has less gate edge capacitance
* than K unit devices, and without trims segment 4 ran 3 ps ahead of segment 1.
* The MIM trims add back (K-1) times 2.8 fF at the gate input and 6.4 fF at dK,
* fitted at tt for the switch inverter load of 32u/4 and 16u/2 fingers a unit.

* input inverter
xinn lob lo gnd gnd sg13_lv_nmos w=2.5u l=0.13u ng=2      $ 14 fF effective on the 100 ohm LO source
xinp lob lo vdd vdd sg13_lv_pmos w=5.5u l=0.13u ng=2

* segment 0, one unit
xa0n lo0 lob gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=4     $ n/p ratio sets the dK duty
xa0p lo0 lob vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=4
xb0n lob0 lo0 gnd gnd sg13_lv_nmos w=3.5u l=0.13u ng=8    $ drives the 29u gate input
xb0p lob0 lo0 vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=8
xe0n enb0 s0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=2       $ static enable complement
xe0p enb0 s0 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xh0p head0 enb0 vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40 $ header, static
xd0p d0 lob0 head0 vdd sg13_lv_pmos w=23u l=0.13u ng=16  $ dK rise under 40 ps into one switch inverter
xd0n d0 lob0 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=8       $ dK fall under 40 ps
xk0n d0 enb0 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=2       $ holds d0 low when disabled
xl0n head0 enb0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1  $ drains the header node when disabled

* segment 1, one unit
xa1n lo1 lob gnd gnd sg13_lv_nmos w=1.4u l=0.13u ng=4
xa1p lo1 lob vdd vdd sg13_lv_pmos w=2.2u l=0.13u ng=4
xb1n lob1 lo1 gnd gnd sg13_lv_nmos w=3.5u l=0.13u ng=8
xb1p lob1 lo1 vdd vdd sg13_lv_pmos w=8.5u l=0.13u ng=8
xe1n enb1 s1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=2
xe1p enb1 s1 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xh1p head1 enb1 vdd vdd sg13_lv_pmos w=200u l=0.13u ng=40
xd1p d1 lob1 head1 vdd sg13_lv_pmos w=23u l=0.13u ng=16
xd1n d1 lob1 gnd gnd sg13_lv_nmos w=6u l=0.13u ng=8
xk1n d1 enb1 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=2
xl1n head1 enb1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u ng=1

* segment 2, two units
xa2n lo2 lob gnd gnd sg13_lv_nmos w=2.8u l=0.13u ng=8
xa2p lo2 lob vdd vdd sg13_lv_pmos w=4.4u l=0.13u ng=8
xb2n lob2 lo2 gnd gnd sg13_lv_nmos w=7u l=0.13u ng=16
xb2p lob2 lo2 vdd vdd sg13_lv_pmos w=17u l=0.13u ng=16
xe2n enb2 s2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=4
xe2p enb2 s2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=4
xh2p head2 enb2 vdd vdd sg13_lv_pmos w=400u l=0.13u ng=80
xd2p d2 lob2 head2 vdd sg13_lv_pmos w=46u l=0.13u ng=32
xd2n d2 lob2 gnd gnd sg13_lv_nmos w=12u l=0.13u ng=16
xk2n d2 enb2 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=4
xl2n head2 enb2 gnd gnd sg13_lv_nmos w=1u l=0.13u ng=2
xt2g lob2 gnd cap_cmim w=1.365u l=1.365u                   $ edge trim, 2.8 fF
xt2d d2 gnd cap_cmim w=2.065u l=2.065u                     $ edge trim, 6.4 fF

* segment 4, four units
xa4n lo4 lob gnd gnd sg13_lv_nmos w=5.6u l=0.13u ng=16
xa4p lo4 lob vdd vdd sg13_lv_pmos w=8.8u l=0.13u ng=16
xb4n lob4 lo4 gnd gnd sg13_lv_nmos w=14u l=0.13u ng=32
xb4p lob4 lo4 vdd vdd sg13_lv_pmos w=34u l=0.13u ng=32
xe4n enb4 s4 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=8
xe4p enb4 s4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=8
xh4p head4 enb4 vdd vdd sg13_lv_pmos w=800u l=0.13u ng=160
xd4p d4 lob4 head4 vdd sg13_lv_pmos w=92u l=0.13u ng=64
xd4n d4 lob4 gnd gnd sg13_lv_nmos w=24u l=0.13u ng=32
xk4n d4 enb4 gnd gnd sg13_lv_nmos w=4u l=0.13u ng=8
xl4n head4 enb4 gnd gnd sg13_lv_nmos w=2u l=0.13u ng=4
xt4g lob4 gnd cap_cmim w=2.365u l=2.365u                   $ edge trim, 8.4 fF
xt4d d4 gnd cap_cmim w=3.58u l=3.58u                       $ edge trim, 19.2 fF

.ends lo_chain
