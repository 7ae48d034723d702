Design failures
===============

Each entry is a failure seen while designing, with its cause and the fix that
went in. Figures are from schematic simulations at the typical corner unless
another corner is named.

Output power low with the planned transconductor
------------------------------------------------
With 48 um units and 160 ohm degeneration, the mixer paths with ideal LO drive
gave -3.0 dBm at 50 ohm against the -1.6 dBm that the budget expects. The
effective transconductance was below 25 mS because the device's own 1/gm was
larger than planned. The unit is now 64 um in 8 um fingers on about 140 ohm,
which gave -2.5 dBm with ideal drive and -2.2 dBm in the whole circuit.

Cascode gate sagging at LO start
--------------------------------
The first cascode bias fed vcasc through 5 kohm into 3.8 pF. When the LO
starts, the cascodes that turn on draw their channel charge from vcasc, which
fell by 180 mV and took about 40 ns to recover. The tone record then saw
unequal cascode gates, and image and LO leakage read -55 and -49 dBc. The bias
now drops 20 mV across about 200 ohm at 100 uA into 20 pF, and the same bench
reads -81 and -73 dBc.

vcm floating in the replica
---------------------------
vcm_ref first had its output on a capacitor alone, so the operating point
failed and fell back to a transient one, with ivcm at 4.4 uA. vcm now comes
from the replica's diode node through an rppd into the MIM, which also filters
it.

Wide PMOS finger with the wrong threshold
-----------------------------------------
A single 64 um finger of sg13_lv_pmos with L = 1 um shows a threshold of 0.57 V
in the kit's model instead of 0.36 V, which cut ivcm to 4.4 uA. Every PMOS
finger is now 8 um or less. The LV NMOS threshold also moves with finger width
(0.31 V at 5 um to 0.26 V at 30 um), so the replica and the mixer use the same
8 um finger.

Start-up detector lifted above vdd
----------------------------------
Forming the channel of the long start-up pull-down from en pushed charge into
the detector node, which reached 1.57 V at the fast corner on the en rise. The
long device's gate now sits on vdd and en switches its drain side, with a
smaller detector. About 2 mV of edge coupling above 1.32 V remains on en edges
at fast.

Segment edges not equal across the array
----------------------------------------
Without trims, segment 4 ran 3.1 ps ahead of segment 1 at its drive line. In
the kit's models a multi-finger device carries a fixed gate-edge charge per
device rather than per finger, so one device of K times the width is lighter
than K unit devices. The segment devices now use twice the fingers of a unit,
with small MIM trims of (K-1) times the missing charge. The spread is 0.09 ps.

Shared taper loaded by the enables
----------------------------------
With one inverter per segment after a shared taper, the first segment's delay
moved 1.35 ps between all segments on and segment 0 alone, because the NOR's
input capacitance changes with its enable and reached the shared node through
Miller coupling. The chain now shares only the input inverter, and each
segment tapers through its own two inverters. The shift is 0.007 ps.

Glitch on a disabled drive line
-------------------------------
A disabled segment's drive line rose to 0.32 V on the first LO edge after
disabling, from charge left on the floating header node of its NOR. An NMOS now
grounds the header node while the segment is disabled, and the worst off level
is 85 mV.

Slow transient benches
----------------------
The tone bench took 4.5 minutes with reltol = 1e-4. The LO edges, not the
tolerance, set most time steps, and with the default reltol it takes 2 minutes
while the figures move by less than 0.05 dB. The benches now run with the
default tolerance and gear integration.

Second operating point in one session
-------------------------------------
The tone bench reads the idle current with the LO pins at 0 V in a second
transient after the tone. That analysis's operating point put vcasc at 1.69 V,
above vddhv, and the HV rail then read -0.37 mA, current into the supply, for
its first few nanoseconds. The same circuit started fresh with the LO at 0 V
reads 0.098 mA at once. vcasc settles in about 50 ns, so the bench now reads
the idle current from 90 to 100 ns of the second transient.

Counter-IM at the slow corner
-----------------------------
The first whole-circuit run read -38.5 dBc of counter-IM at slow against
-46.9 dBc at tt. Two causes add there. The transconductor leaves saturation at
the crest (margin_gm_mv -11 mV, see the boosted cascode gate), and the
modulation index rises, because the beta multiplier's current follows
1/(mu R^2) while the transconductor's signal current follows 1/(R + 1/gm).
Bench bias read a DC index of 0.53 at tt and 0.70 at slow, with the bias
current at 5.29 mA and 3.66 mA. The transconductor bias now comes from a
near-threshold Vgs over rppd, fed from the beta multiplier, and the DC index
reads 0.41 to 0.47 over the three corners and four crossings.

Threshold branch starved at slow
--------------------------------
The first threshold branch stacked two diodes of 2u/1u at about 20 uA. They
ran in strong inversion, so their Vgs did not fall with the threshold, and the
stack rose to 1.01 V at slow, which left its 1.08 V feed in triode. The branch
then gave 26 % less current at slow than at tt. The diodes are now 20u/1u, in
moderate inversion, the stack sits at 0.73 V at slow, and the branch moves by
under 4 % over the corners.

Extracted path three times slower
---------------------------------
The first tone run on the extracted mixer_path had not finished after 10
minutes of CPU, against about 3.5 minutes for the schematic. Magic extracts
every finger as a device, about 650 in one path, and leaves each rppd body as
a net that only capacitors and a 1e15 ohm resistor reach. A 4 ns piece of the
tone run took 17 s on the schematic, 27 s with the fingers merged and the
nearly floating nets dropped, and did not finish in 100 s with those nets
kept. make extract now merges the fingers of each device into one
multi-finger device and removes the floating nets by the star-mesh transform,
which is exact for a node that only capacitors reach. The same piece then
takes 17.7 s, and a whole tone run at tt 3.9 minutes.

Shadow probes not found in the extraction
-----------------------------------------
The tone bench's shadow devices copy the voltages of segment 4's drain and
degeneration nets. On the extraction the run stopped at its operating point
with a singular matrix at xdut.xmixi.xseg4.da_n, because the extraction names
that net xseg4_da_n and the sign-off tool renames probes only through an
instance that the deck itself places. Pair A's drain and degeneration nets of
each segment are now named in mixer_path, so both netlists carry da4_p and its
siblings under the same name.

Planted fault hidden by the extraction
--------------------------------------
The planted circuit fault drew segment 2 of mixer_path at one unit in the
schematic. Once the benches simulate the extracted path, a slip in the
schematic no longer reaches any simulation, so the fault could not be caught
by the gain steps. It now sits in the enable decode, where segment 2's gate
takes g1 in place of g2.
