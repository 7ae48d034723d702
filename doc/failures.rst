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
reads 0.40 to 0.45 over the three corners and four crossings, with 6.85 mA a
position at tt.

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
Charge pump with no path up from vddhv
--------------------------------------
The first pump had only its cross-coupled switches between vddhv, the flying
caps and vpump. With the LO pins low at the operating point nothing lifted
vpump, and the block bench at tt started from vpump at 0.10 V and vcasc at
0.10 V. An sg13_hv diode from vddhv now precharges vpump and each flying node
to vddhv less a threshold, so the pump starts from there and vpump rests near
0.7 V without the LO.

Pump switches starved by body effect
------------------------------------
With 4 um switches and 200 fF flying caps, vpump reached only 1.99 V at tt
400 ns after the LO started in the block bench, against 2.46 V planned, and
took about 60 ns per step of the ramp. The flying node's low level stayed
0.14 V below vddhv. The charging sg13_hv NMOS has its source on vddhv and its
body on ground, so its threshold is about 0.9 V at tt and near 1 V at slow,
while its gate swing is only vdd. The switches are now 10 um in two fingers on
300 fF caps, and the pump runs near vddhv + 0.6 vdd rather than vddhv + 0.8 vdd.
The whole-circuit decks start vpump there through an .ic.

Level stack offset from the bias current
----------------------------------------
The first level stack added its crest and saturation margin as an rppd drop
carried by half of the bias_core current. With vpump held at its running level,
the operating point of the block bench put the transconductor's drain level
(node x) at 0.42, 0.65 and 0.92 V at slow, tt and fast, and vcasc at 1.38, 1.69
and 2.05 V. The bias current moves from 58 to 147 uA over the corners, and the
drop followed it, so fast would have held the off transconductor's drain above
1.0 V. The shift is now a wide sg13_lv diode in weak inversion, and x reads
0.57, 0.56 and 0.56 V (vcasc 1.57, 1.58 and 1.63 V).

Mirror ratio off between finger widths
--------------------------------------
The vpump reference branch carried 4.6 uA at slow instead of 7.3 uA. Its sink
had one 4 um finger and the mirror diode 8 um fingers, and in weak inversion
the sg13_lv threshold shift between finger widths moves the current by tens
of percent. Every NMOS of the mirror now has 4 um fingers and every PMOS
8 um, and the stack current reads 0.44, 0.53 and 0.58 of the bias current at
slow, tt and fast.

vcasc drift over the tone record
--------------------------------
With 40 pF on vcasc, the tone bench at tt printed dvcasc_mv = 1.62 against the
2 mV allowed. The cascodes take about 1.2 pC of channel charge from vcasc when
the LO starts, a sag of 27 mV, and the stack recharges it slowly through the
record. The drift goes as the inverse square of the filter, so it is now 60 pF,
and slow and the crossing at 85 C printed 0.21 and 0.65 mV.

Cascode margin at fast
----------------------
With a 1 kohm rppd in series with the shift diode, the tone bench at fast read
margin_casc_mv = 53.8 and a transconductor drain of up to 1.02 V, while
margin_gm_mv was 217. The rppd drop grew with the bias current at fast. It was
taken out, which lowers vcasc by about 30, 50 and 80 mV at slow, tt and fast.

Pump stuck below its level at slow
----------------------------------
The block bench at slow, starting from the operating point with the LO pins
low, left vpump at 1.54 V and vcasc at 1.13 V 1.5 us after the LO started,
where the tone bench, started with vpump at its running level, holds vpump
near 2.0 V. Before pumping, the flying nodes rest at vddhv less the threshold
of their precharge diodes, so the cross-coupled charging NMOS never sees a gate
above vddhv plus its threshold, which is about 0.95 V with its source on vddhv
at ss and -30 C, against a clock of 1.08 V. The pumped state holds itself, but
the pump does not reach it from rest at slow. Two trials at slow did not
help: 50 kohm rppd resistors that rest the flying nodes at vddhv itself, with
and without the vpump reservoir cut from 2 pF to 0.3 pF, still left vpump at
1.53 V 300 ns after the LO started. The charging switch needed more gate
drive over its body-biased threshold than vdd gives. The charging NMOS now sit
in an isolated p-well on vddhv, so their threshold carries no body effect (see
the entries below for how they became LV devices). The block bench at slow
then reads vpump 2.25 V and vcasc within 10 mV of its final value 152 ns after
the LO starts from rest.

Start-up bench waiting on an idle pump
--------------------------------------
With the pump in, the start-up bench at tt printed start_ns = 19424 against
2000 ns. It holds the LO pins low, so the pump idles, vpump rests near vddhv
less a threshold and the stack's current source is off. The bench waits for
vcasc to come within 2 % of its final value, and vcasc, held on 60 pF and fed
only by subthreshold currents, takes about 19 us to reach its resting 0.65 V. The bias core itself starts as before (ivcm 78.5 uA, icasc 96.7 uA).
vpump now rests near vddhv less an LV threshold and the stack feed holds vcasc
at vpump without the LO (0.905 V at slow). The start-up bench reads
start_ns = 90.4 and pump_ns = 161.7 at slow, and 68.0 and 75.5 at tt.

Pump clock power over its budget
--------------------------------
The block bench (`signoff sim signoff/upconverter.toml casc`) reads 2.05 mW for
the whole block at tt (1.63 mA from vdd, 63 uA from vddhv) and 2.85 mW at
fast, against about 1 mW planned for the pump and its clocks. The clock
buffers are sized for 50 ps edges into 300 fF, and their own gate and drain
charge at 2 GHz costs about as much as the flying caps. This is not fixed yet.
Smaller drivers with slower edges are the first thing to try, but the pump
has little margin at slow, so they need the block bench at every corner.
With the LV pump switches the short block bench reads 2.03 mW at tt and
2.86 mW at fast. Drivers cut to three quarters made no useful change, because
slower edges lengthen the clock crossing in which the switches return charge
to vddhv (see below).

Edge overshoot in the pump clock
--------------------------------
The block bench reads up to 1.47 V between two terminals of the clock
buffers' sg13_lv devices at fast (vdd 1.32 V), worst on the series PMOS of the
gate. The static control gates of the same block stay within 15 mV of vdd,
so the excess comes with the clock's switching, most likely from Miller
coupling of the 25 ps LO edges into the internal nodes. Its duration was not
measured. This is not fixed yet. The short block bench reads 1.405 V at fast,
worst on the gate's NMOS xnbn, and 1.287 V at tt.

Pump clock at a vddhv swing, tried and withdrawn
------------------------------------------------
Two trials tried to give the charging switch more gate drive than vdd by
clocking the doubler with a 0 to vddhv swing. Both were withdrawn, and the
block keeps the LV clock at 2 GHz with its stall at slow listed as open.

In the first, sg13_hv inverters on the LV clock drove the flying caps at
2 GHz. In a short deck at slow (casc_bias alone, a 4.8 mm cascode gate load,
the LO started from rest) the pump clock never swung. A plain hv inverter
needed 150 to 250 ps a transition there, and a cross-coupled level shifter
neither toggled nor pulled its outputs past 0.6 V within the 250 ps half
period.

In the second, a TSPC divide-by-two on each LO phase clocked two doublers
with 870 fF flying caps at 1 GHz through hv drivers. The block bench at slow
counted 99 divider periods where 200 were due, so vpump reached only 1.9 V,
and the start-up bench at slow still had vcasc between 0.42 and 0.96 V 300 ns
after the LO started. With the vcasc filter cut to 30 pF and a pull-up boost
for a faster start, the tone bench at tt read a vcasc drift of 3.7 mV over its
record (limit 2 mV) and LO leakage of -63.4 dBc. The divider's dynamic nodes
also reached about 1.45 V at fast.

Gain steps on the extracted path
--------------------------------
On the extracted mixer_path the gain bench read steps of 6.17, 6.33 and
6.58 dB and a range of 19.1 dB at tt, against 6.00, 6.00 and 5.99 dB and
18.0 dB on the schematic (CI run of 484627d). The output per unit grows with
the number of units enabled, close to N (1 + 0.019 N), so the 1-unit setting
loses about 0.9 dB and the 8-unit setting gains 0.2 dB against the schematic.

Each cascode's drain fingers couple about 10 fF a unit to its source fingers
in the extraction (outp to da_p and to pair B's db_n, and the mirror on
outn), where the schematic's device model has almost none. The trials below
changed one thing in a copy of the extracted netlist and ran the gain bench's
decks by hand at tt (1- and 8-unit settings, all four where given).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16

   * - Trial
     - Range (dB)
     - usb_8 (dBm)
   * - Extraction as drawn
     - 19.08
     - -1.18
   * - Bus capacitance a unit made equal across the segments within 20 %
     - 19.09
     -
   * - Balun tuning capacitor 0.215, 0.18, 0.12 and 0.07 pF (0.25 pF drawn)
     - 19.13 to 19.19
     - -0.87 to -0.27
   * - Cascode gates of the disabled segments tied to ground (steps 6.13, 6.25, 6.34)
     - 18.72
     - -1.18
   * - The same with the balun at 0.07 pF (steps 6.17, 6.34, 6.65)
     - 19.15
     - -0.27
   * - The 32 drain-source couplings of the cascodes to outp and outn left out
     - 17.76
     - -1.77
   * - Each cascode source given an equal coupling to the other output
     - 17.56
     - -4.37
   * - The same with the balun at 0.18 pF
     - 17.55
     - -3.68
   * - Every extracted capacitor on outp and outn left out (steps 6.00, 5.99, 5.99)
     - 17.98
     -

So the error is not a detuning of the balun, which moves every setting
alike, and not mainly the disabled segments, whose cascodes held off remove
about a third of it. It follows the drain-source coupling of the cascodes,
most likely as charge that the coupling leaves on a pair's floating source
while the pair is off and that the pair returns to the output when it
switches on, a feedback that grows with the number of switching units and
lifts the 8-unit output by about 0.6 dB. Removing the coupling or cancelling
it fully overshoots by 0.2 to 0.4 dB, and the cancellation costs 2.5 to 3 dB
of output that retuning the balun does not bring back. Interpolating between
these trials, a cancellation of about two thirds would meet the range at tt
for about 2 dB of output, which the slow corner cannot spare (-2.34 dBm
against the -3 dBm that the design keeps), and the smallest cap_cmim (2 um
square, about 6 fF) is larger than the 3 fF that one half-unit column would
need. No drawn fix was built then, and the rows stayed open with the drawn
figures.

The fix went into the cascode's own metal. The kit's generator had covered
every drain and source finger with via1 and Metal2 along its whole 12.5 um,
with 0.63 um between neighbouring Metal2 fingers and 0.53 um between their
Metal1. Four drawings were extracted and run through the gain bench
at tt, slow and fast (`signoff sim signoff/upconverter.toml gain --corner
tt,slow,fast --samples 0`, extracted core). The coupling is the worst
capacitance a unit from an output line to a pair source in Magic's
extraction, as `make coupling` prints it.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - Drawing
     - Coupling (fF a unit)
     - Range at tt, slow, fast (dB)
     - usb_8 at tt, slow (dBm)
   * - As released, via1 and Metal2 along every finger
     - 10.1
     - 19.09, 18.89, 19.22 (release run)
     - -1.18, -2.35
   * - Drain vias on the 30 % at the output end, source vias on the 30 % at
       the far end
     - 4.9
     - 18.39, 18.28, 18.47 (step_4_8 6.26 dB at fast)
     - -1.40, -2.33
   * - The same with a Metal1 shield on vcasc over each gate, between the
       stripes (tt only)
     - 0.5
     - 17.56
     - -3.50
   * - Vias as above, contacts over the middle 60 % of each finger
     - 3.2
     - 18.16, 18.07, 18.24
     - -1.50, -2.35
   * - Vias as above, contacts over the middle 45 % (built)
     - 2.5
     - 18.08, 17.99, 18.16 (steps 5.94 to 6.10 dB)
     - -1.55, -2.36

The shield removed the coupling but put 285 fF from each output line onto
vcasc in place of 64 fF, which detuned the balun by 2 dB at every setting,
and it overshot the range as the trial without the couplings had. With the
vias at opposite ends the Metal1 on the contacts was left side by side, so
the contacted share of the finger sets the coupling, and the range moves
about 0.14 dB for each fF a unit. A zero coupling would leave the range
near 17.7 dB (17.76 dB in the trial without the couplings above), so about 2.5 fF a unit centres it over the corners. The
finger's far ends now reach their contacts through the silicided diffusion,
3.4 um of it at most, which the kit's parasitic technology file puts at
1 ohm a square; that is under 1 mV at the crest current of a cascode.

HV charging switch too weak without body effect
-----------------------------------------------
The first pump with its charging switches in the isolated well kept them as
sg13_hv_nmos, 8 um in two fingers. In a debug run of the block bench at tt
the flying nodes' low level stayed 0.4 V below vddhv and vpump sat at 1.22 V
while the new stack feed drew about 0.35 mA. A 16 um version left vcasc at
1.68 V, still rising, 200 ns after the LO started at slow. Without body
effect the hv threshold is still about 0.8 V at ss and -30 C, against a gate
lift of about 0.9 V. The charging switches are now 3 um sg13_lv_nmos in the
same isolated well. Their terminals stay within the clock's lift of each
other, and the block bench reads 1.00 V at most across them at slow.

HV transfer switch too weak at slow
-----------------------------------
With LV charging switches and 16 um sg13_hv_pmos transfer switches, a debug
run at slow showed the flying node's high level at 2.08 V while vpump stayed
at 1.32 V for over 100 ns, so the transfer PMOS passed only about 0.3 mA with
0.77 V across it. Its gate drive is the same clock lift of about 0.9 V. The
transfer switches are now 4 um sg13_lv_pmos in an n-well on vpump. To keep
their terminals within the clock's lift from the first edge, vpump rests near
vddhv less an LV threshold through an LV diode (xprep) in the isolated well,
instead of an hv diode with its body on gnd.

Stack feed stuck on with vpump low
----------------------------------
The stack feed compares a copy of the stack current (xsrep into xsd) against
half of nref and drives xboost from the difference. In its first version at
tt the pump could not carry the feed's 1 mA, vpump fell to 1.2 V, the copy
lost its drain headroom and read low, and the feed stayed on. After 300 ns
the block bench read vpump 1.83 V and vcasc 1.74 V, still moving. The stronger
LV pump switches and wider sense mirror (xsd, xsm) fixed it. The feed works
only while vpump stays above vcasc by about 0.3 V.

vcasc drift after the LO start with the stack feed
--------------------------------------------------
With the stack fed by xboost and the filter at 45 pF, the tone bench at tt
(`signoff sim signoff/upconverter.toml tone --corner tt --samples 0`) reads
dvcasc_mv = 13.2 against 2. In a debug copy of that run vcasc fell from 1.645
to 1.617 V in the first nanosecond as the cascodes took their channel charge,
and then recovered at only 0.4 mV/ns, close to the bench's 10 ns settling
and 32 ns record. The old stack with a fixed mirror settled too slowly to
drift much over the record but took microseconds from rest. A trial in the
same debug copy with xboost and xbd at half their widths, which halves the
capacitance on the gate of xboost, read a drift of 12.3 mV, and the gate of
xboost moved by only 0.12 V during the recovery. The loop's gain for a small
sag, not the pole at that gate, limits the recovery. This is not fixed yet.

Pump current back into vddhv at fast
------------------------------------
The LV switches conduct in both directions while the clocks cross. At fast
a debug run of the block bench read -0.2 to -0.29 mA at the vddhv pin, that
is, current returned into vddhv, with 2.8 to 2.9 mA from vdd. Both the charging
and the transfer switch of a node are partly on while the other node passes
mid-swing, so charge flows from vpump back to vddhv through them. Smaller
switches or slower drivers made it worse, because the crossing lasts longer.
This is not fixed yet.


Pump left charged after a stop
------------------------------
When the pump stops (en low, or vddhv missing), the clocks are held low but
nothing drained vpump or vcasc. The 2 pF reservoir keeps its running level
(2.655 V at fast in casc_restart) for tens of microseconds, and each doubler
latches one flying node at vpump. A restart with the LO running would lift
that node by the clock's swing, to about 3.8 V by estimate (clamped near 3.3
to 3.6 V by the p+/n-well junction), and put 1.6 to 2.1 V across the other
node's charging NMOS and the PMOS gate oxide. When vddhv is lost while
running, the detector stops only the clocks near 0.7 V of vddhv, so vcasc
would stay above 1 V over the dead rail and let the mixer's transconductors
feed it. The old circuit was not simulated in these cases. The figures are
estimates from its running levels.

Both nodes are now drained while stop is high. xdump, a 1.2/1 um sg13_hv_nmos,
pulls vpump down until xprep holds it a threshold below vddhv, and the
latched flying node follows it through its transfer switch. xclamp, a 10 um
sg13_hv_nmos, grounds vcasc. Both gates are on stop, which is high whenever en
is low or vddhv is below the detector's trip, so they are off with their gates
at 0 V while the pump runs. The cost is the standby current that xprep passes
from vddhv into xdump while the pump is stopped.

The testbenches casc_restart (en low for 200 ns, then high in the middle of
loip high and of loip low) and casc_ramp (vddhv from its corner value to 0 V
in 1 us, held 1 us) start with vpump at its running level. Their worst
voltages leave out the first 20 ns, which the flying nodes need to leave the
forced operating point.

.. list-table::
   :header-rows: 1
   :widths: 50 16 16

   * - casc_restart
     - tt
     - fast
   * - vpump running, before the stop (V)
     - 2.449
     - 2.655
   * - vpump at the restart (V)
     - 1.012
     - 1.211
   * - Highest flying node at the restart, less vddhv (V)
     - 0.104
     - -0.028
   * - vcasc at the restart (V)
     - 0.044
     - 0.001
   * - Standby current from vddhv while stopped (uA)
     - 25.2
     - 37.1
   * - Worst across the pump switches, both restarts (V)
     -
     - 1.235

The tt figures come from a first run of the deck whose worst voltages still
included the forced start (1.447 V on the charging switches at 0.34 ns). A
debug copy of its first 70 ns read 1.10 V across them while running and at
the stop.

With vddhv ramped down at tt, stop rises at 0.695 V of vddhv. When vddhv
reaches 0 V, vcasc reads -0.7 mV and vpump 8 mV, and 1 us later vcasc reads
0.2 mV with stop still at 1.18 V. The block's vddhv pin then takes 0.25 uA,
while the bench's vddhv source delivers 179 uA into the rail, which the
block does not carry. With vddhv held at 0 V from the start (testbench casc),
stop stays above 1.17 V and vcasc reads -2 mV at tt.

Nothing moves while the pump runs. At tt the testbench casc reads vcasc
within 10 mV 69.3 ns after the LO starts from rest, 2.03 mW for the block and
2.47 mV of ripple, as before. The tone bench at tt reads usb_dbm = -1.175,
dvcasc_mv = 1.445, margin_gm_mv = 123.3, margin_casc_mv = 180.6 and
lo_dbc = -61.7.

Model low at eight units with a frozen output network
-----------------------------------------------------
The first cut of the model took the output network's transimpedance from an
AC run of the balun with the IP attached in a frozen LO state, as the noise
bench does. At tt it read -1.59 dBm at 8 units against -1.18 dBm on the
transistors, and -20.22 against -20.26 dBm at 1 unit, so its range was
18.63 dB against 19.09 (the gain bench's block decks run by hand at tt,
extracted core, against the gain bench). The frozen network already grows 0.58 dB from 1 to 8
units, because enabled and disabled segments load the output differently,
but the switching adds as much again, and it grows with the swing. The gain bench now also runs the mixer into the
balun with the LO running and DC on the I pins at each setting, and scales
the frozen transimpedance at fLO + fbb by the ratio of that loaded run to the
frozen network at fLO. The loaded run adds 0.51 dB at 8 units and -0.03 dB
at 1 unit, and the model then reads within 0.1 dB of the transistors at
every setting at tt (gain bench, extracted core).

Model that copied the transistors' output level
-----------------------------------------------
The fix above scaled the model's transimpedance at each setting by a run of
the whole IP into the balun with the LO running, and that run is the
transistor result that the model is compared with: doubling the switching
runs' currents and halving the 4-unit transconductance changed no model power
at the fourth decimal (commit 825ed7f), so model_agreement measured nothing.
The model now takes the output network from two block runs that hold no run
of the IP into the balun: the balun alone, loaded by 50 ohm (AC, both
windings), and the IP's output admittance at each setting from a run with its
LO running, its baseband at the DC operating point and its outputs driven
around vddhv at fLO + fbb with the setting's planned swing (tcl/blocks.tcl).
Gain bench at tt on the extracted core, commit 6a0499c's sources before the
balun was retuned: model_error_db 0.10 (0.07 at 8 units), steps 6.02 to
6.03 dB against the transistors' 6.02 to 6.03 dB. The admittance reads
292 uS and 667 fF at 1 unit, 245 uS and 686 fF at 8 units. A known RC at
the outputs is found again within 0.1 % (tests/blocks.test), and the same
run with 25 % more drive current moves the model's output at 8 units by what
the changed transimpedance gives.

Balun tuned for the planned output capacitance
----------------------------------------------
bench/balun.sp's primary tuning (0.25 pF) was set for the 0.6 pF that the
plan gave the IP's output. With the extracted core attached, the admittance
runs give 0.67 to 0.69 pF and the primary resonated at 1969 MHz at 8 units
and 1984 MHz at 1 unit, 62 and 47 MHz below fLO + fbb (gain bench at tt,
commit 6a0499c's sources with the old tuning); the wanted line sat on the
resonance's upper slope, 0.2 dB down at 8 units, and the gain range read
0.1 dB low because 8 units sat further off. The primary's tuning is now
0.17 pF (cap_cmim 10.6 um square), and the resonance reads 2031 MHz at
8 units and 2046 MHz at 1 unit. The same bench then read -1.33 dBm at
8 units (-1.55 before) and a range of 18.18 dB (18.08 before).

Planted fault through a generated file
--------------------------------------
segment2_one_unit entered segment 2 at one unit in the schematic, which the
benches do not simulate, because both paths simulate the extraction, so a
build script halved segment 2's devices in the generated, merged extraction.
A fault must act through the project's sources. The patch now also types the
layout's slot list with two half-unit slots of segment 2 where four belong,
as a layout drawn to that schematic would have it, and the fault's build is
`make extract`. On a copy with the patch, mixer_path passed DRC and LVS (the
layout matches the slipped schematic), and `make model-steps` read
3.53 dB from 2 to 4 units, 7.47 dB from 4 to 8 units and a range of
17.02 dB. The build script is gone.

Model steps held only from 2 to 4 units
---------------------------------------
`make model-steps` held only the model's step from 2 to 4 units, because the
clean model's step from 4 to 8 units read 6.64 dB while the cascodes coupled
each output line to its pair sources. With the cascode metal drawn apart the
model's steps read 6.02, 6.03 and 6.08 dB and its range 18.13 dB at tt
(`make model-steps`, commit 6a0499c), so the check now holds every step and
the range to the specification's bounds, read from the limits file.

Goal on a bench that no row uses
--------------------------------
The planted fault segment2_one_unit was first aimed at a goal on the model
bench's model_step_2_4_db, so that its rerun would not need the gain bench's
tones. The release run at commit 3282f96 stopped the goals check with an
error, because signoff run does not run a bench that no row uses and
measures a goal from the rows' figures alone. The fault is now caught by an
own test, `make model-steps`, which runs the model bench at tt through
`signoff sim` and holds the model's step from 2 to 4 units to the step
bounds.

CI longer than its aim
----------------------
The CI run of commit fa4a1b9 took 65.7 minutes on 8 cores. signoff run
starts eight bench runs at once, runs only the benches that rows use, and
then reruns each planted fault's row at tt, slow and fast, two bench runs at
a time for each fault. The start-up bench ran the LO for 300 ns in each of
its five cases, about 17 minutes of CPU a corner, and its planted fault
reran it three times. The gain bench ran four whole tone records and would
have carried the model's block runs as well, and a second planted fault on
its row would have rerun it three more times.

Four changes went in, each run at tt against the bench before it:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - Before
     - After
   * - The pump's start from rest leaves the start-up bench for a pump
       bench of one case, and the start-up bench stops where the LO started
     - more than 16.8 minutes of CPU (a run stopped unfinished there);
       start_ns 70 and pump_ns 75.5 ns in the CI run of fa4a1b9
     - start_ns 69.7 ns in 1.5 minutes, pump_ns 75.4 ns in 3.0 minutes
   * - The gain bench's tones record half a baseband period, with the
       wanted line fitted among the image, LO, counter-IM, third harmonic,
       3 fLO - fbb and 2 fLO
     - usb at 1 and 8 units -20.263 and -1.175 dBm (single-bin DFT over a
       whole period)
     - -20.2626 and -1.1740 dBm; steps the same within 0.001 dB at slow and
       fast
   * - The noise bench's four frozen states and its output network are
       decks of their own, because every .noise point solves the whole deck
     - 11.7 minutes of CPU, rx_dbc_hz -157.43
     - 7.6 minutes of CPU, every figure the same
   * - segment2_one_unit is caught by `make model-steps` (the model bench at
       tt) and not by a rerun of step_2_4
     - three gain benches, about 60 minutes of CPU
     - two model benches (the fault's copy and a clean one), about 14
       minutes of CPU

Without the fit, half a period put the wanted line 0.02 dB high, because
the line at 3 fLO - fbb (-26 dBc at the load) does not fall on a bin of the
shorter record.

Rest switch and clamp after the review of the extracted core
------------------------------------------------------------
xdump and the diode-connected xprep of the entry above are gone. xprep is now
an sg13_hv PMOS from vddhv to vpump that conducts whenever the pump is not
pumping, so a stop drains vpump back into vddhv with no standby path to
ground, and xclamp is 250 um. The records benches at commit 58bcd61 read:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - casc_restart and casc_collapse
     - tt
     - slow
     - fast
   * - vpump at the restart (V)
     - 1.498
     - 1.348
     - 1.648
   * - vcasc at the restart (mV)
     - -0.2
     - 0.0
     - -0.4
   * - Standby current from vddhv while stopped (uA)
     - 3.3
     - 2.3
     - 4.6
   * - Worst across an sg13_lv device, both restarts (V)
     - 1.292
     - 1.232
     - 1.408
   * - vddhv collapse in 10 ns: stop rises after (ns)
     - 9.1
     - 9.2
     - 9.9
   * - vcasc 100 ns after the collapse starts (uV)
     - -0.1
     - -1.8
     - 4.5
   * - Rail current then, mean of four LO periods (uA)
     - 1.3
     - 8.3
     - -12.8

The 1 us ramp bench (casc_ramp) was replaced by the 10 ns collapse that the
plan asks for. Its rail current of 179 uA at tt was an instantaneous value at
the last time point, where the LO edges move charge through the load's
capacitance, so the collapse bench takes means over four LO periods.

Operating point lost at slow with the isolated wells
----------------------------------------------------
With one isolated p-well a switch, a shared transfer n-well and the rest
detector, the pump bench at slow found no operating point: gmin and source
stepping failed and the transient's own operating point stopped on the
isolbox diode of a p-well. Tying prep to ground through 1 kohm, a change of
the circuit, let it converge, and so did ngspice's rshunt of 1 Tohm from every
node to ground, which leaves the circuit as it is (3 pA at 3 V). The sign-off
configuration sets rshunt=1e12 for every bench. The wells also got 100 kohm
ties of rhigh, which did not cure the operating point but hold each well
while its selectors are off. The start-up bench's 1 ms ramps at slow still
stopped on the same diode at 1.59 ms (timestep too small), so that bench sets
reltol=1e-4, as the tool notes advise for the kit's models.

Pump start chattering at slow
-----------------------------
With the feed at 40 times the sink current, the pump bench at slow read
pump_ns = 384 ns, and the waveform showed why: each time the detector
released xprep and the feed turned on, the feed drew more than the pump gives
at slow, vpump fell from 2.1 V to 1.23 V, under the release level, xprep and
xfeedoff took over again, and the cycle repeated about every 33 ns, while
vcasc climbed 0.14 V a cycle. The casc block bench at slow, with the mixer
stand-in, did the same and had not settled at 300 ns. At 20 times, vpump
stays at 1.86 V while the feed charges vcasc, and at 12 times the pump did
not settle within the record. The feed now gives 20 times: pump_ns is 534 ns
at slow with no chatter, against the locked 2000 ns.

Pump junctions on the first edge
--------------------------------
The isolated p-wells of the charging switches cured their forward bias in
steady state, but a transfer switch's p+ still forward-biases into its n-well
on the first rising edge of its flying node after the pump starts from rest.
With the LO stopped every LO pin rests low, so the first edge of each phase
comes alone: its partner node still sits at vddhv, and the selector that
lifts the well turns on only once the node is a threshold above its partner.
Pump bench at tt (except where named), worst transfer junction over the run
and after the first LO period:

.. list-table::
   :header-rows: 1
   :widths: 52 24 24

   * - Transfer switches' wells
     - Over the run (V)
     - After the first period (V)
   * - Static, on vpump (trial on a copy)
     - 0.92
     -
   * - One well a switch at the higher of its node and vpump, 2 um selectors
     - 0.57
     -
   * - The same with 4 um selectors
     - 0.48 to 0.55 (tt, fast)
     - 0.26, 0.40 at fast
   * - The same with the pump clocks' last drivers four times weaker
       (trial on a copy)
     - 0.44
     - 0.15
   * - One shared well held at the highest of the four nodes (built, CI
       run of edadebc)
     - 0.65, 0.55, 0.66 (tt, slow, fast)
     - 0.13, 0.10, 0.21

The wells that followed the higher of a node and vpump fell back to vpump
every cycle and forward-biased by 0.40 V at fast while vpump was still low,
so the built well holds the highest node, which a node of the other doubler
keeps at its top while one doubler's nodes cross. The first lone edge still
forward-biases 0.55 to 0.66 V, and 0.65 to 0.73 V at a restart, against the
0.3 V that the design keeps, and stays on the pending list.

Current with the LO stopped
---------------------------
With en high and the LO stopped, nothing turned the mixer off. A pair
conducts while its LO pin is high, so with both pins of a phase held high
both pairs of every unit conducted, and vcasc kept the cascodes on for
microseconds after the pump stopped. Records bench lo_stopped, extracted
core, 1 us after the stop (sources of commit 60eafda): from vddhv 49.8, 52.2
and 43.9 mA at tt, slow and fast with every pin high, against 24.0, 21.7 and
25.0 mA running, 37.4 mA at tt with the I pins high, 25.0 mA with the pins
frozen where a running LO stands, and 0.03 mA with every pin low.

A pull-down on vcasc driven by the pump detector was planned first and
withdrawn at its review: at slow vcasc's 45 pF fed vpump back through the
stack feed's PMOS and held it above the detector's release level, so the
stop was seen only about 0.75 us late (doc/design_review.rst, rows 43 to
48). The fix is a block of its own, lo_detect, that watches each LO pin and
passes en to seg_enable only while every pin toggles. With it the same bench
reads 0.003 to 0.06 mA from vddhv 90 to 100 ns after the stop in every case at
tt, slow and fast, and at most 2 % of the running current from either rail.

Operating point lost with the detector's .ic
--------------------------------------------
The whole-circuit decks first started the LO detector's eight nodes at vdd
with an .ic, as they start vpump. At fast the transient's operating point
then failed ("Timestep too small; initial timepoint", at an isolated well's
diode) in the gain bench's switching run with -v on the I pins (CI run of
commit edad9b6), and again in its tone at 2 units with the fault
segment2_enable_g1 planted (CI run of commit ba661ae, which held the nodes
in the block runs only). The same decks with the nodes held by DC sources
ran, and itl4 = 100 did not help. The tone, gain, noise and block decks now
hold the nodes for the whole run, which measures the mixer as a running LO
leaves it, because the detector only passes en to the segments. lo_stopped
keeps the .ic, which solved at all five of its corners, and tone_rest runs
the detector free from rest.

Well ties to ground, tried on a copy
------------------------------------
On the start-up bench's 10 ns ramps the charging switches' p-wells rose to
about 1.05 V through their 100 kohm ties to vddhv while the flying nodes,
whose clock drivers had no vdd yet, rested near 0.2 V, so each switch's n+
forward-biased by 0.85, 0.92 and 0.75 V at tt, slow and fast, with up to 213
uA through the pump's junctions (CI run of ed75762). A copy of commit
0a2a385 with the four ties returned to ground in place of vddhv read, from
`signoff sim` of the start-up and pump benches:

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure, ties to ground
     - tt
     - slow
     - fast
   * - Start-up, worst forward bias over its cases (V)
     - 0.43
     - no result
     - 0.36
   * - Start-up, peak junction current (uA)
     - 0.00002
     - no result
     - 0.0003
   * - Pump from rest, worst forward bias (V)
     - 0.38
     - 0.30
     - 0.48
   * - Pump from rest, pump_ns
     - 224
     - 535
     - 147

Both benches improve, and the pump's first edge with them (0.65, 0.55 and
0.66 V with the ties to vddhv), but neither meets the 0.3 V that the design
keeps at every corner, and at slow the start-up deck lost its time step
0.47 ms into a 1 ms ramp, at an isolated well's diode. The change is not
built. It is the third recorded attempt on the supply-ramp case after the
own well of xprep and the weak ties (doc/design_review.rst, rows 39 and 40).

