Design review
=============

The plan was reviewed before design by reviewers who had no part in it, each
working concrete failing cases through it by hand, and each later change of
the architecture went to a fresh reviewer in the same way. The tables keep
each finding, the fix that went into the plan and the run that covers it now.

Runs named here:

- CI run: `make ci` (`.ci/run` with an empty HOME) in a clean clone of
  484627d, the run that most rows quote. A second CI run in a clean clone
  of fa4a1b9, after the pump change, gives the README's results. The whole-circuit benches simulate the extracted mixer_path in
  both paths, the other blocks as schematics with estimated wire loads
  between blocks. Mismatch figures are the worst of 20 fixed seeds at tt.
- First full run: `signoff run signoff/upconverter.toml` in a clean clone of
  commit 0f6ef5a, every block as a schematic.
- Bias runs: `signoff sim signoff/upconverter.toml bias --corner C --samples 0`
  and the crossings through signoff/records/upconverter.toml, schematic.
- Block bench casc: `signoff sim signoff/records/upconverter.toml casc
  --corner C --samples 0`, schematic with a stand-in mixer load, on commit
  607d9a3 for the first pump and on commit 3800536 for the isolated-well
  pump.
- Gain trials: `signoff sim signoff/upconverter.toml gain --corner tt
  --samples 0`, extracted unless named schematic (`--schematic`).
- Release run: `signoff run signoff/upconverter.toml --release` at commit
  9ce36af, extracted core; its gain bench runs the model beside the
  transistors at tt, slow and fast. The CI run of the same commit read the
  same figures.
- CI run of edadebc: `.ci/run` with an empty HOME in a clean clone of commit
  edadebc, after the cascode metal and the pump changed; SIGNOFF PASS for
  both configurations.

First review of the plan
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 1
     - The output current was counted twice. With 7.5 mS at 0.2 V a pin into
       a 100 ohm primary the mixer reached only -9.0 dBm at 50 ohm.
     - serious
     - 200 ohm differential primary, Id 5 mA, i_d 2.5 mA, 3.2 mA a pin.
     - Bench tone at tt, usb_dbm, and bench noise at tt, iout_ma (the
       in-phase part of the output current). CI run: -1.18 dBm and
       3.42 mA (first full run: -2.17 dBm and 3.21 mA). The tone bench's own
       iout_ma is the whole current through the 0 V probes, 6.0 mA, because
       it includes the reactive current that the balun returns to the IP's
       output capacitance.
   * - 2
     - No operating point for the transconductor: 0.40 V of Id/gm_eff did not
       fit a 0.6 V vcm, and 0.2 V a pin drove the device to cut-off.
     - serious
     - Full scale 0.1 V a pin, index 0.5, vcm from the stack.
     - Bench tone prints vcm and cim3_dbc at every corner, and bench startup
       prints vcm. CI run at tt: vcm 0.621 V, counter-IM -50.1 dBc.
   * - 3
     - No headroom at the crest at the slow corner: the transconductor runs
       in triode, so output power and counter-IM fail there.
     - serious
     - Budget at the crest, cascode gate within 20 mV of vddhv, wide
       cascodes. The fall-back is a cascode gate above vddhv, reviewed
       first.
     - Bench tone prints margin_gm_mv and margin_casc_mv, the least
       Vds - Vdsat while the device conducts. First full run: -11 mV at
       slow, where counter-IM read -38.5 dBc. The fall-back was taken (rows
       13 to 16). CI run: 116, 115 and 136 mV for the transconductor and
       188, 138 and 230 mV for the cascode at tt, slow and fast, counter-IM
       -50.1, -48.0 and -51.6 dBc, from the pumped state. The crossings are
       in the last table.
   * - 4
     - Noise referred through the balun at the wrong frequency in a frozen
       state, so the carrier would read 45 to 50 dB low.
     - serious
     - Outputs held at AC ground by 0 V probes, carrier from a transient,
       both referred through the balun's transimpedance at LO + fbb and
       LO + 80 MHz.
     - Known-answer tests in tests/noise.test. CI run at tt: bench noise
       gives a carrier of -1.60 dBm against the tone bench's -1.18 dBm.
   * - 5
     - Baseband full scale and vcm inconsistent, and at slow vcm plus a
       0.2 V peak rose above vdd.
     - serious
     - Full scale 0.1 V a pin, vcm 0.6 to 0.8 V, vcm plus full scale at
       least 0.15 V below vdd.
     - Bench tone prints crest_margin, vdd at the pin less vcm and the peak.
       CI run: 0.45 V at tt and 0.24 V at slow, with vcm 0.62 and 0.72 V.
       The four crossings give at least 0.23 V (bias runs, ss with bcs
       passives).
   * - 6
     - White channel noise folded by (2/pi)^2 as if it were baseband noise.
     - minor
     - White noise weighted by the mean of s squared, coloured gate noise
       folded by the Fourier coefficients of s - s_bar.
     - Known-answer test in tests/noise.test: one switched device with white
       drain noise gets weight 0.5.
   * - 7
     - A start-up coupled only to the supply ramp stays dead after en falls
       and rises at steady supply.
     - minor
     - Worst of 10 ns and 1 ms ramps, either supply first, and en toggled at
       steady supply.
     - Bench startup at every corner, start_ns. CI run: 69, 90, 66 ns at tt, slow and fast. The
       planted fault startup_injector_on_p shows the bench catching a dead
       core.
   * - 8
     - LO absent turned every position on, 24 mA from vddhv with no output.
     - minor
     - LO chain polarity so that LO pins held low leave every switched node
       high.
     - Bench idle, the whole circuit with the LO pins at 0 V:
       lo_absent_vddhv_ma and lo_absent_vdd_ma. CI run at tt: 0.0011 mA from vddhv and 0.434 mA from vdd, vcasc 0.70 V (`signoff sim signoff/upconverter.toml idle --corner tt` at commit 484627d; the bench has no row, so CI does not run it).
       First full run, lo run, case C (LO held low): off_leak_ok = 1 and
       idle_uw 0.07 uW for one chain.
   * - 9
     - LO chain power budget low.
     - minor
     - LO chains budgeted at 20 to 25 mW, whole circuit about 55 mW.
     - Bench tone prints vdd_mw and vddhv_mw. CI run at tt: 30.9 mW from
       vdd (LO chains, switch inverters, pump clocks and bias), 66.9 mW in
       all (first full run 55.7 mW). Lo run on the first cut: 7.2 mW for one
       chain with stand-in switch inverters, so the four chains are about
       3 mW over their budget.
   * - 10
     - Noise terms summed to -155.1 dBc/Hz, not -157, and the 50 ohm load's
       own noise was not accounted.
     - minor
     - Recomputed -154.3 dBc/Hz, load noise printed apart.
     - Known-answer test of the power sum in tests/noise.test. Bench noise
       prints load_dbc_hz apart from rx_dbc_hz.
   * - 11
     - CPU time optimistic.
     - minor
     - The gain bench carries the model comparison, about 38 runs.
     - A tone run at tt took 244 s of CPU on the merged extraction
       and 272 s on the schematic (`signoff sim` at commit 484627d under
       `/usr/bin/time`, with and without `--schematic`). Magic's own
       netlist, with every finger a device, had not finished a tone run
       after 10 minutes of CPU. In the CI run the start-up bench, which runs
       the LO for 300 ns in each of five cases, took about 20 minutes a
       corner, the longest single run. After the changes in doc/failures.rst
       (CI longer than its aim) the CI run of commit 9ce36af, with the model
       in the gain bench, took 34.5 minutes on 8 cores and 241 minutes of
       CPU: 23 minutes of spec, 10 of planted faults (ci_time in the
       pending list, against the 30 minutes aimed at).
   * - 12
     - LO leakage near -37.5 dBc over 20 seeds, and the 2 nm length spread
       does not shrink with width.
     - minor
     - Transconductor L of 0.3 um, budget -37 dBc.
     - Bench tone lo_dbc over the 20 fixed seeds at tt. CI run: worst
       -39.2 dBc (first full run -42.5 dBc).

Review of the revision after the first whole-circuit run
--------------------------------------------------------

The first whole-circuit run missed counter-IM at slow. The revision (boosted
cascode gate from an LO-clocked pump, transconductor bias that holds the
modulation index) went to one reviewer with the specification and the whole
plan. Its findings:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 13
     - The benches record while the pump still charges vcasc: about 0.75 V
       on 5 pF of cascode gates and the filter at 100 uA takes 38 to 190 ns
       against 10 ns of settling, and a carrier that grows 11 % over the
       record already puts the LO line above -35 dBc.
     - serious
     - Start every whole-circuit deck from the pumped state, or settle the
       pump inside the benches' settling.
     - The tone, gain and noise decks start vpump at vddhv + 0.8 vdd through
       an .ic and the LO pins in the state of a running LO at t = 0, settle
       20 ns, and the tone bench prints dvcasc_mv, the change of vcasc
       between the first and last LO period of the record. Tone runs at
       commit 99dbea0 read 1.44, 2.46 and 0.91 mV at tt, slow and fast
       against the design's 2 mV; with the pump's rest switch, wells and
       feed of rows 31 to 42 the CI run of edadebc reads 0.05, 0.48 and
       0.46 mV.
   * - 14
     - A start-up bench that runs the LO through its 1 ms ramps holds about
       4 million LO periods a case.
     - serious
     - Ramps and the en toggle without the LO, the LO started through its
       sources' delay in the last 300 ns of each case.
     - bench/startup.sp does so, prints start_ns from the bias currents
       before the LO starts and pump_ns from vcasc after it. CI run:
       start_ns 69, 90, 66 ns at tt, slow and fast (limit 2000 ns). With
       the isolated-well pump (row 17) the runs at commits 007669a and
       ecbcdd9 read pump_ns 75.5, 161.7 and 45.9 ns at tt, slow and fast,
       and 56 to 154 ns at the four crossings, inside the 300 ns window.
   * - 15
     - vdd up, LO running and vddhv at 0 V: a pumped vcasc lets the off
       transconductors feed 15 to 26 mA into the unpowered vddhv rail.
     - serious
     - The pump is clocked only while en is high and a detector sees vddhv.
     - Block bench casc, dead-rail case with the isolated-well pump:
       6.9, -2.8 and -14.5 uA into vddhv at slow, tt and fast, leakage only.
       The case where vddhv is lost while the pump runs is row 25.
   * - 16
     - A bias flat over temperature does not hold the index: gm rises about
       18 % from 27 to -30 C and bcs rppd is 10 % low, so the index reaches
       0.58 to 0.64 at ff and -30 C.
     - minor
     - tt near an index of 0.4, and a bias that follows R + 1/gm.
     - bias_core feeds the replica from a near-threshold Vgs over rppd. Bias
       runs: DC index 0.43, 0.42 and 0.42 at tt, slow and fast, 0.40 to 0.45
       at the four crossings (0.53 and 0.70 at tt and slow with the beta
       multiplier). CI run, tone index_peak: 0.47, 0.46 and 0.45.

Review of the changed plan
--------------------------

Two changes went to one fresh reviewer before their design: the
threshold-referenced transconductor bias, and a pump clock divided by four
and level-shifted to a vddhv swing, proposed because the doubler with LV
clocks stalls at slow. The reviewer also read the finger merge of the
extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 17
     - With 100 fF flying caps at fLO/4, the vddhv-swing clock lifts the
       charging switch's gate only 0.77 to 0.84 V at slow, less than the
       LV clock that already stalls, and the pump's output resistance rises
       to about 6 kohm, so vpump would settle near 1.7 V at slow.
     - serious
     - Size the flying caps from the lift and the droop (at least about
       400 fF), or clock at fLO/2, and show the slow start from rest.
     - Done as a trial at fLO/2 with 870 fF: the divider missed 101 of 200
       periods at slow and vpump reached 1.9 V, and the tone bench read a
       vcasc drift of 3.7 mV with a faster vcasc. Withdrawn (doc/failures.rst,
       "Pump clock at a vddhv swing, tried and withdrawn"). The pump now
       keeps its LV clocks and uses sg13_lv switches, the charging NMOS in an
       isolated p-well on vddhv, so no body effect is left (rows 24 to 28
       review that change). Block bench casc: vcasc within 10 mV 152, 69 and
       40 ns after the LO starts from rest at slow, tt and fast.
   * - 18
     - A static toggle at 2 GHz has no timing margin at ss and 1.08 V, and a
       missed toggle stops the pump.
     - minor
     - A dynamic first stage and a bench row that counts the divider's
       periods.
     - The trial used TSPC stages, and its block bench counted the periods:
       99 of 200 at slow, which confirmed the case. Withdrawn with row 17.
   * - 19
     - A divider is clocked logic, which the plan still says the IP has
       none of.
     - minor
     - Say how the divider is treated.
     - Withdrawn with row 17, so the IP still has no clocked logic.
   * - 20
     - The finger merge dropped Magic's junction areas, and the kit's model
       gives both end stripes of an even finger count to the source, so the
       output drains lost about a fifth of their junction.
     - minor
     - Add each finger's areas and perimeters to the merged device's own
       drain and source.
     - tcl/merge.tcl does so. Known-answer tests merge-fingers-1 and
       merge-fingers-3 in tests/merge.test, with fingers in both
       orientations.
   * - 21
     - The budgets in the plan are stale (5 mA, index 0.5, 30 mW on vddhv,
       1 mW for the pump).
     - minor
     - State the current figures.
     - The README states them, from the CI run: 66.9 mW at tt (30.9 mW
       from vdd, 36.0 mW from vddhv). The plan's own text lies outside this
       project.

Cases from a second reading of the plan
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 22
     - At ss, -30 C and vddhv 1.35 V the transconductor's Vdsat is about
       0.2 V, so the stack needs at least 0.39 V against a cascode source of
       0.34 V, and no width closes it.
     - serious
     - The boosted cascode gate.
     - CI run, tone margin_gm_mv: 116, 115 and 136 mV at tt, slow and fast
       (first run: -11 mV at slow), counter-IM -50.1, -48.0 and -51.6 dBc.
       These hold from the pumped state (row 13).
   * - 23
     - Output power and noise could pass on the schematic while the
       specification holds them on the extracted core.
     - serious
     - Judge them on the extraction.
     - signoff/upconverter.toml gives mixer_path its layout and the merged
       extraction, so tone, gain and noise simulate the drawn path in both
       instances; signoff/mixer_path.toml signs off its DRC, LVS and
       extraction. CI run: pout and noise are printed from the extracted
       core at every corner. The suggested second configuration of kind
       analog for the whole circuit was not needed.

Review of the isolated-well pump
--------------------------------

The pump's switches became sg13_lv devices in their own wells and the level
stack got a feed that boosts while vcasc is low (rows 17 and 13). This
change was designed first, because the plan's hv switches could not start
the pump at slow, and then went to one fresh reviewer with the block as
built, the block bench and the whole-circuit decks' start state.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 24
     - Restart with vpump still pumped: with en low nothing discharges the
       2 pF reservoir, each switch pair latches one flying node at vpump,
       and the first clock edge after en returns lifts it toward 3.8 V at
       fast, which puts 1.6 to 2.1 V across the other pair's LV switches.
     - serious
     - While stop is high, xdump drains vpump (xprep then holds it a
       threshold under vddhv, about 13 to 37 uA of standby current from
       vddhv) and xclamp grounds vcasc.
     - Records bench casc_restart (en low for 200 ns, back high in either
       half of the LO period), commit 5ded432: the pump switches see at most
       1.235 V at fast and 1.030 V at slow, with vpump at 1.21 and 0.82 V at
       the restart. Then open: at slow xclamp left vcasc at 0.90 V after
       200 ns, and the clock and control gates reached 1.44 V at fast. Now
       xclamp is 250 um and vcasc reads under 1 mV at the restart at every
       corner (row 31), and the gates are rated by the kit's safe operating
       area (row 33).
   * - 25
     - vddhv lost while the pump runs: the detector only stops the clocks,
       so vcasc stays above 1.0 V for tens of microseconds with vddhv at 0
       and the off transconductors feed the dead rail, and vpump - vddhv
       reaches about 1.4 V across xprep and the latched switches.
     - serious
     - The same pull-downs. stop is high whenever the detector sees vddhv
       missing.
     - Records bench casc_ramp (vddhv to 0 V in 1 us with the LO running),
       tt only, commit 5ded432: stop rises at 0.695 V of vddhv, and 1 us
       after vddhv reaches 0 vcasc reads 0.2 mV and the block's vddhv pin
       0.25 uA. That bench is replaced by the 10 ns collapse of row 31,
       run at every corner; the rail's 179 uA was the instantaneous current
       of the LO edges through the load at the last time point.
   * - 26
     - The switches' drains forward-bias by 0.40 to 0.59 V into the isolated
       p-well while charging a node, and the lifted node can forward-bias
       the transfer PMOS's p+ into the vpump n-well on the first edges. The
       kit's isolbox model leaves out the bipolar action of these junctions.
     - minor
     - Bound both forward biases or state the injected current by hand, and
       keep xprep out of the switches' well.
     - Each charging switch now has its own p-well and the transfer
       switches a shared n-well, held by selectors (rows 34 to 42). Every
       junction of the pump stays under 0.25 V after the first LO period;
       the first edge after a start and the supply events are listed as
       pump_first_edge_junction and pump_supply_junctions.
   * - 27
     - The block takes 2.03 mW at tt and 2.86 mW at fast in block bench
       casc against the plan's 1 mW, and a debug copy of that bench at fast
       read 0.2 to 0.29 mA returned into vddhv while the clocks cross.
     - minor
     - Bound the crowbar through each switch pair, restate the budget.
     - Not done, listed as casc_power: 2.21, 1.54 and 3.05 mW at tt, slow
       and fast in bench casc at commit 58bcd61. The supply_power row,
       judged at tt, holds.
   * - 28
     - The stack feed is a feedback loop (xboost, vcasc, xsrep, xsd and xsm,
       bd), and no bench shows its stability. By hand its loop gain is about
       13 with the dominant pole at vcasc near 1.3 MHz and the second at bd
       near 90 MHz.
     - minor
     - A step response of the loop at slow, tt and fast.
     - Records bench casc_loop (bench/casc_loop.sp, schematic, with the
       stand-in load), commit edadebc with the feed at 20 times and the
       step 600 ns after the LO starts: a 10 uA step drawn from vcasc for
       30 ns moves it 3.8, 2.7 and 3.8 mV at tt, slow and fast, vcasc dips
       0.50, 0.48 and 0.42 mV past its held level, and it overshoots its
       final level by 0.6, 2.4 and 0.3 % of the step after the release, a
       well damped loop.

Review of the revision after the extracted core
-----------------------------------------------

The gain steps missed on the extracted core, and the pump was neither gated
in CI nor rated. The revision (the cascode's own metal, the disabled
segments, device ratings by the kit's safe operating area, the pump's rest
switch, clamp and junctions, the pump start as a row) went to one fresh
reviewer with the specification, the whole plan, the circuit and layout at
commit 825ed7f and a full run's figures. Its findings, all taken into the
plan, are rows 17 to 21 of the plan's design review, numbered 29 to 33 here:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 29
     - The generator's via1 and Metal2 cover every cascode finger along its
       12.5 um, 0.55 um apart, 9 to 10 fF a unit by the kit's sidewall
       terms, as extracted; the layout already routes drains up and sources
       down, so a rule against metal beyond the device's own fingers
       changes nothing.
     - serious
     - Drain vias at the output end of the fingers, source vias at the far
       end, no Metal2 along the fingers.
     - Built, and the contacts cover the middle 45 % of each finger, so
       Metal1 side by side leaves 2.5 fF a unit (`make coupling`, bound
       5 fF). Gain bench on the extraction at commit 51aa7d6: steps 6.02,
       6.03, 6.02 dB at tt, 6.04, 6.01, 5.94 at slow, 6.02, 6.04, 6.10 at
       fast, range 18.08, 17.99, 18.16 dB. The drawings tried on the way
       are in doc/failures.rst (Gain steps on the extracted path).
   * - 30
     - Grounding the disabled segments' cascode gates behind an rppd that
       settles in 20 ns draws about 1.4 mA from vcasc, which the pump
       cannot give; through a switch, enabling a segment shares its line's
       charge with every enabled gate, 80 to 340 mV of sag at slow.
     - serious
     - The disabled cascodes stay on the shared vcasc; grounding only if the
       drawn metal misses the step target.
     - Not built: the drawn metal meets the design's 6 +- 0.25 dB steps and
       18 +- 0.3 dB range at every corner (row 29).
   * - 31
     - A 10 ns collapse of vddhv at slow: the detector trips about 4 ns in,
       and a clamp ten times the old one gives about 2 mA, 30 ns more for
       61 pC; segment lines behind their own elements are not reached.
     - serious
     - xclamp and every pull-down on vcasc gated by run and sized for about
       5 mA at 1.08 V of gate drive, the stack feed gated by run.
     - xclamp is 250 um (5 mA at 1.08 V and 0.5 V at slow in a DC sweep),
       the feed's cascode xnbcas takes run on its gate, and no segment line
       exists. Records bench casc_collapse (vddhv to 0 V in 10 ns with en
       high and the LO running, pump settled from rest), commit 58bcd61:
       stop rises 9.1, 9.2 and 9.9 ns after the fall starts at tt, slow and
       fast, and 100 ns after it vcasc reads under 5 uV and the rail 1.3,
       8.3 and -12.8 uA (means over four LO periods), the leakage of off
       devices.
   * - 32
     - xprep's terminals swap order: at rest vpump sits about 0.45 V below
       vddhv, running 0.88 to 1.0 V above, so any fixed well forward-biases
       or overstresses it.
     - serious
     - An sg13_hv PMOS from vddhv to vpump, n-well on vpump, on while stop
       is high and off with its gate at vpump while running.
     - Built with two changes from the pump's own review (rows 34 and 39):
       its gate is released only while vpump stands above vddhv, and its
       well follows the higher of the two. Pump bench, CI run of edadebc:
       xprep's junctions at most 0.10, 0.07 and 0.14 V forward at tt, slow
       and fast from rest.
   * - 33
     - Every static gate's edge kicks its output past its rail through the
       gate-drain overlap (about 0.13 V on the pump's clock gate), so a
       limit of 1.32 V at every instant fails on every gate at fast.
     - serious
     - Rate by the kit's own safe operating area at every instant
       (.param SWSOA=1), gate oxide within vdd max in steady state.
     - The tone, pump and casc_collapse decks at fast were run with
       SWSOA=1 on commit 58bcd61. The kit flagged nearly every device,
       mostly at Newton iterates of the operating point, so each flagged
       device's terminal voltages were then read at the saved time points
       from its own vds, vgs and vsb: the worst sg13_lv pair is 1.38, 1.41
       and 1.40 V (the pump clock gates' edges), under 1.6 V, and the
       casc and casc_restart benches' own lists give 1.40 and 1.41 V at
       fast. No sg13_hv device exceeds 2.52 V on gate or channel (3.0 V).
       Only the hv card's 1.6 V drain and source to bulk is exceeded: the
       output cascodes' drains at 1.97 V and the pump's hv devices on
       vpump, at most 2.52 V. The SG13G2 process specification (sections
       HV-NMOS and HV-PMOS) gives those junctions at least 12 V of
       breakdown (BVNPWhv, BVPNWhv) and rates the thick-oxide devices for a
       3.3 V supply, so they stand. Between edges every gate of the clocks
       sits at a rail.

Review of the pump change
-------------------------

The pump's part of that revision was written out as a concrete plan (rest
switch and its release, clamp and feed gating, dynamic wells of the
switches, the benches) and went to one fresh reviewer, and its fix of the
first finding to a second. Both worked by hand with single-device decks.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 34
     - xprep held off whenever run is high leaves vpump without a supply
       with en high and the LO stopped; its junction then forward-biases
       0.60, 0.73 and 0.83 V at slow, tt and fast while the feed recharges
       vcasc.
     - serious
     - Release xprep only once vpump is above vddhv.
     - A detector (xdref, xdsen and their sinks from vddhv) releases xprep's
       gate once vpump stands 0.16, 0.21 and 0.26 V above vddhv at slow, tt
       and fast (DC sweep of the detector), and the feed is held off until
       then (xfeedoff). With the LO stopped and en high vpump rests at
       vddhv.
   * - 35
     - A pump row that asks for vcasc above vddhv fails at fast on a
       working pump, because the stack is ground-referenced (1.60 V against
       1.65 V).
     - serious
     - Judge the pump against its own levels.
     - pump_ns fails (1e6 ns) when vcasc still moves by more than 2 mV
       between 10 ns means 40 ns apart, when vpump is not 0.5 V above vddhv,
       or when the feed has less than 0.3 V under vpump. The planted fault
       pump_clock_on_run reads 1e6 ns at tt (vpump 0.07 V below vddhv)
       against 224 ns without it (pump bench, commit 58bcd61).
   * - 36
     - The new hv PMOS on vpump break the hv card's 1.6 V drain and source
       to bulk (up to 2.7 V at fast).
     - minor
     - Cite a rating for the hv PMOS junctions too.
     - Cited with row 33: BVPNWhv of at least 12 V.
   * - 37
     - The kit models no plain n-well junction, so a dynamic n-well
       carries only its devices' junctions, about 1.5 fF against some
       10 fF drawn.
     - minor
     - Estimate each n-well's capacitance and size the selectors on it.
     - circuit/casc_bias.sp carries 20 fF on the transfer switches' shared
       well and 10 fF on xprep's, from the isolbox card's n-well figures.
   * - 38
     - Junction figures printed only by the block bench miss stop and
       restart, the collapse and the supply ramps.
     - minor
     - Print them in every bench that moves the pump.
     - The pump, startup, casc, casc_restart and casc_collapse benches print
       them (row 41 and the pending list give the figures).
   * - 39
     - A 10 ns ramp of vddhv with the LO stopped: xprep's channel cannot
       charge vpump that fast, so its p+ forward-biases about 1 V into a
       well on vpump (72 to 150 uA), even at 16 um.
     - serious
     - Put xprep in its own n-well at the higher of vddhv and vpump.
     - Built (xsprep1, xsprep2). The start-up bench prints the worst
       junction of the whole pump on each ramp, not which one it is, and
       still reads about 0.9 V on the fast ramps (row 40).
   * - 40
     - With the LO stopped and the nodes at rest every selector is off, so
       on a 10 ns ramp the isolbox couples each p-well up while its node
       lags: 0.64 to 0.88 V of forward bias at 0.5 to 9 uA a well.
     - minor
     - Give each well a weak tie, or bound the ramp case by its injected
       current.
     - Each well has about 100 kohm of rhigh to vddhv or vpump, which also
       defines it at the operating point. The start-up bench still reads
       0.85, 0.92 and 0.75 V on the 10 ns ramps at tt, slow and fast; the
       injected current is not yet bounded by a run, and the case stays on
       the pending list (pump_supply_junctions).
   * - 41
     - prep and g float while vdd is absent and until the bias core
       restarts, so xprep's gate is left to leakage.
     - minor
     - A pull-down on prep that needs neither vdd nor the bias.
     - The detector's sinks are long sg13_hv NMOS with their gates on
       vddhv (1.7 to 2.9 uA), so prep is low whenever vddhv is present and
       the pump is not pumping.
   * - 42
     - With the feed held off at rest, vcasc rests near 0 V, so the pump
       start from rest takes 70 ns or more longer at slow than the 300 ns
       record allows for.
     - minor
     - Lengthen the record if the drift check fails.
     - The pump bench records 700 ns of LO. It showed a worse case that the
       reviewer had not: with the feed at 40 times the sink current, vpump
       fell under the release level and the pump chattered. The feed now
       gives 20 times (doc/failures.rst, Pump start chattering at slow).
       Pump bench, commit 58bcd61: pump_ns 224, 534 and 148 ns at tt, slow
       and fast, 145 to 415 ns at the four crossings.

The reviewers found sound the clamp's 5.1 mA at slow, the detector's
threshold and spread over mismatch, the snap from rest (the pump gives 1.7 to
1.9 mA at the threshold), the hand-off when the LO stops with en high, the
restart by en with vpump at vddhv, and the LV devices' voltages at a
collapse (vpump - vddhv at most 1.35 V).

Review of the LO-stop protection
--------------------------------

With en high and the LO stopped, the IP drew up to twice its running current
from vddhv: records bench lo_stopped (extracted core, sources of commit
60eafda, 1 us after the stop) read 49.8, 52.2 and 43.9 mA at tt, slow and
fast with every LO pin high, against 24.0, 21.7 and 25.0 mA running. Two
plans went to two fresh reviewers, each with the specification, the plan,
the circuits and these figures. The first reviewer ran casc_bias with the
stand-in mixer load at tt, slow and fast, and the second ran a sketch of the
detector with ideal-edge pins at tt, slow, fast and two crossings, and the
noise bench's stage walker on the netlists.

The first plan turned the cascodes off through a pull-down on vcasc driven
by the complement of the pump detector's output. It was withdrawn after
row 43.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 43
     - At slow, vcasc's 45 pF feeds vpump back through the stack feed's
       PMOS and holds it above the detector's release level, so the stop is
       seen about 0.75 us late, at 2.2 times the running current from
       vddhv meanwhile (reviewer's stand-in run).
     - serious
     - Sense the LO itself and take en from the segments.
     - The plan was withdrawn. lo_detect (rows 49 on) is built instead.
   * - 44
     - The pull-down removes vcasc's resting charge, and the pump's start
       from rest grows from 224 to 284 ns at tt.
     - minor
     - None needed with the withdrawn plan.
     - Not built. lo_detect leaves casc_bias as it was.
   * - 45
     - One pair of pins stuck while the other runs keeps the pump pumping,
       so a detector on vpump never sees it.
     - minor
     - Watch each pin.
     - lo_detect watches each pin. lo_stopped holds every pin static, and a
       case with one pair running was not run.
   * - 46
     - Long channels in the inverter slow the hand-over at the pump's
       release.
     - minor
     - Short channels.
     - Not built.
   * - 47
     - The pull-down's drain on vcasc passes the hv card's 1.6 V to bulk.
     - minor
     - Rate it by the process specification, as xclamp.
     - Not built.
   * - 48
     - "No more than its running current" holds no time bound, and pins
       near vdd/2 are a different case from logic levels.
     - minor
     - Bound the time and say logic levels.
     - The plan now asks for the running current within 100 ns of the stop
       at any logic level, and lo_stopped reads 90 to 100 ns after the stop
       as well as 1 us after it.

The second plan is built: lo_detect watches each LO pin through a small
inverter, keeps one node a pin for each level that a charger lifts while the
pin sits there and a leak drains, and passes en to seg_enable only while all
eight nodes are high.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - Row
     - Failing case
     - Severity
     - Fix
     - Test or run, and what it showed
   * - 49
     - The noise bench's LO-chain walker follows the pins into the detector
       and stops on a reconverging stage, so the noise bench fails at every
       corner.
     - serious
     - Leave xlodet out of the LO chains, as xcasc.
     - Built (lo_other). Noise bench at tt on the extracted core: rx_dbc_hz
       -157.07 and the LO chains' term -165.27 dBc/Hz, against -157.3 and
       -165.3 before the detector (CI run of edadebc).
   * - 50
     - Every copy with static LO pins (the noise bench's frozen states,
       trip sweep and stage copies, the model's frozen block runs) would
       find lo_ok low and every segment off.
     - serious
     - Hold the eight detector nodes at vdd in every frozen copy and start
       them at vdd in every running copy.
     - Built: the tone deck and every copy of the model's block runs and of
       the noise bench hold them with DC sources (tests/params.test copy-6),
       and lo_stopped starts them at vdd with an .ic. Gain bench at tt: the
       same steps, range and model error as without the detector (6.03,
       6.05, 6.10 dB, 18.18 dB, 0.090 dB). An .ic on them left the
       operating point unsolved at fast (doc/failures.rst, "Operating point
       lost with the detector's .ic").
   * - 51
     - A bare node with the leak trips in under 2 ns at tt.
     - minor
     - 32 fF of cap_cmim on each node with a 0.15/10 um leak.
     - Built. lo_stopped reads the running current gone 90 to 100 ns after
       the stop at tt, slow, fast and the two crossings (below).
   * - 52
     - After a stop longer than the pump's hold, a restart is a pump start
       from rest (224, 534 and 148 ns at tt, slow and fast).
     - minor
     - State the restart time for short and long stops.
     - The datasheet states it. No bench restarts the LO after a stop.
   * - 53
     - Reading 1 us after the stop cannot show the 100 ns, and the leak is
       slowest at ss, 85 C.
     - minor
     - A window 90 to 100 ns after the stop, and the crossings.
     - Built and run; the figures are below.
   * - 54
     - The new cell must be listed, and the fault segment2_enable_g1 patches
       seg_enable's en lines.
     - minor
     - List the cell, gate en in the detector and leave seg_enable alone,
       estimate the new route.
     - lo_detect is listed in both configurations, seg_enable is unchanged
       and takes the gated en (ens, 10 fF estimated). The faults check of the
       CI run applies the patch.
   * - 55
     - An LO slower than about 86 MHz, or a gap of more than about 6 ns,
       drops lo_ok (the reviewer's sketch at ff, -30 C, 5.8 ns).
     - minor
     - State the lowest LO frequency and the longest gap.
     - The datasheet states them.
   * - 56
     - With one pair of pins stopped and the other running, the pump runs
       on one doubler: junction_running_v 0.251 V at fast from rest
       (reviewer's pump run), against 0.206 V with four pins.
     - minor
     - Check slow and the crossings.
     - Not run.
   * - 57
     - With en low and the pins static, each static pin's charger holds a
       node against its leak, about 5 to 15 uA from vdd.
     - minor
     - Document it.
     - The datasheet gives it with the standby current.

lo_stopped on the extracted core (commit 9dd0ac6), the worst of the five
cases, with the time from the stop until en leaves the segments:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Running, vdd and vddhv (mA)
     - 90 to 100 ns after the stop (mA)
     - 1 us after the stop (mA)
     - Worst stopped over running, and en gone after
   * - tt
     - 26.6, 24.0
     - 0.422, 0.034
     - 0.457, 0.030
     - 0.017, en gone in 9.7 to 9.9 ns
   * - slow
     - 22.1, 21.7
     - 0.322, 0.003
     - 0.343, 0.015
     - 0.016, 12.9 to 13.2 ns
   * - fast
     - 31.4, 25.0
     - 0.581, 0.064
     - 0.640, 0.050
     - 0.020, 8.5 to 8.8 ns
   * - ss, 85 C, 1.08 V, 1.35 V, wcs
     - 22.3, 19.4
     - 0.361, 0.004
     - 0.389, 0.022
     - 0.018, 17.5 to 17.8 ns
   * - ff, -30 C, 1.32 V, 1.35 V, bcs
     - 30.8, 28.1
     - 0.502, 0.037
     - 0.536, 0.037
     - 0.017, 5.7 to 5.8 ns

The stopped figures are the same in all five cases to within 2 %, because
the segments are off whatever the pins hold, and what remains is the bias,
the LO inputs' leaks and the off devices.

Tone from rest
--------------

The tone, gain and noise decks start vpump near its running level and the
LO detector's nodes at vdd. The records bench tone_rest runs the tone deck
without those .ic lines and without its 20 ns of settling, from the
operating point with the LO and the tone starting at t = 0, over 24 baseband
periods, and takes the tone figures over each period (sources of commit
9dd0ac6, extracted core). Each time below is the end of the first period
from which every later one stays within 0.05 dB of the last period's output
power, 0.5 dB of its counter-IM or 1 % of its supply power. The image and LO
lines of the nominal circuit sit under -60 dBc from the start.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - slow
     - fast
   * - Output power settled (ns)
     - 192
     - 480
     - 128
   * - Counter-IM settled (ns)
     - 224
     - 544
     - 160
   * - Supply power settled (ns)
     - 160
     - 416
     - 96
   * - Output power, last period (dBm)
     - -1.336
     - -1.868
     - -1.404
   * - Counter-IM, last period (dBc)
     - -52.41
     - -50.67
     - -52.26
   * - Supply power, last period (mW)
     - 67.05
     - 52.51
     - 81.19

At slow the output stays near -44 dBm for the first five periods, while the
pump lifts vpump to its release level and the cascodes are still off. The
figures settle a little before the pump bench's pump_ns (224, 534 and 148 ns,
within 10 mV of vcasc), and the last period agrees with the CI run's tone
of ed75762 within 0.004 dB in output power, 0.02 dB in counter-IM and
0.05 mW in supply power, the last because the tone bench holds the
detector's nodes.

Model and planted faults
------------------------

The real-number model takes its parameters from block runs of the same
netlists inside the gain bench, so a fault in the circuit reaches the model
through those runs and not through the transistors' tone. The faults check
of CI plants each fault in a copy. segment2_enable_g1,
startup_injector_on_p and pump_clock_on_run are caught by rows of the
specification, rerun at tt, slow and fast. segment2_one_unit is caught by an own test, `make
model-steps`, which runs the model bench at tt (the gain bench's block runs
and the model, without the whole-circuit tones) and fails when one of the
model's steps or its range leaves the specification's bounds. Its rerun
costs about a third of one gain bench, where rerunning step_2_4 would cost
three gain benches. The fault acts through the sources: its patch edits the
schematic and the layout's slot list alike, and its build is `make extract`.
The table gives what each read with and without the fault.

.. list-table::
   :header-rows: 1
   :widths: 22 30 24 24

   * - Fault
     - Slip
     - Caught by, with the fault
     - Without the fault
   * - segment2_enable_g1
     - segment 2's enable gate takes g1 in place of g2
     - step_2_4 reads 0 dB at tt, slow and fast, and so does the model's
       step from 2 to 4 units (faults check, CI run of ed75762)
     - step_2_4 6.051, 6.028, 6.063 dB; model 6.032, 6.010, 6.049 dB
       (CI run of ed75762)
   * - segment2_one_unit
     - segment 2 entered at one unit (k = 1) in the schematic, and the
       layout's slot list typed to match, so LVS matches the two
     - `make model-steps`: the model's steps read 6.027, 3.526 and
       7.472 dB and its range 17.02 dB at tt, the last three out of their
       bounds (faults check of the CI run of ed75762, which builds the copy
       with `make extract`; on a copy of commit 6a0499c's sources mixer_path
       passed DRC and LVS with the patch)
     - model steps 6.022, 6.032 and 6.076 dB and range 18.13 dB at tt
       (`make model-steps`, commit 6a0499c); step_2_4 6.051 dB in the CI
       run of ed75762
   * - startup_injector_on_p
     - the start-up injector drives the PMOS mirror gate
     - start_ns reads 19700 ns at tt and 29700 ns at slow and fast, the
       whole case, because the core never starts (faults check at commit
       fbee724)
     - start_ns 64.5 ns at tt (CI run of ed75762, whose faults check read
       19700 to 29700 ns with the fault)
   * - pump_clock_on_run
     - the pump clock gates take run where they take stop
     - pump_ns reads 1e6 ns at tt, slow and fast, because vpump never
       rises above vddhv (faults check, CI run of ed75762)
     - pump_ns 224, 534 and 148 ns (CI run of ed75762)
   * - layout_slot_segment (signoff/mixer_path.toml)
     - the row's last slot given to segment 2 in place of segment 4
     - LVS reports segment 2 at 160 um of transconductor width against 128
     - LVS match

Without a fault, the model's output power agrees with the transistors within
0.090, 0.129 and 0.060 dB at tt, slow and fast (model_error_db, the worst of
the four settings, CI run of ed75762), and its range reads 18.13, 18.02 and
18.21 dB against 18.18, 18.08 and 18.26 dB on the transistors. Its output
network now comes from the balun alone and from the IP's output admittance
at each setting, with no run of the IP into the balun. Until commit 6a0499c
it scaled a frozen network by runs of the whole IP switching into the balun,
the result that it is compared with, and read within 0.034 dB at tt (CI run
of edadebc), a figure that measured nothing (doc/failures.rst, "Model that
copied the transistors' output level").

Crossed corners
---------------

Every block's shortest bench and the whole circuit's tone bench ran once at
the crossings that the specification's ranges allow, through
signoff/records/upconverter.toml and signoff/records/mixer_path.toml
(`make records`): on the schematic for bias, lo and startup, on the extracted
path for segments and tone. The tone bench starts the pump near its running
level and the LO pins in their running state. The startup bench of that
time started the pump from rest in the last 300 ns of each case; the pump's
start from rest is now the pump bench's, and the startup bench stops where
the LO used to start.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - ss, 85 C, 1.08 V, 1.35 V, wcs
     - ff, -30 C, 1.32 V, 1.35 V, bcs
     - ss, -30 C, 1.08 V, 1.35 V, bcs
     - ff, 85 C, 1.32 V, 1.65 V, wcs
   * - bias: DC index, vcm (V), bias a position (mA)
     - 0.42, 0.643, 5.82
     - 0.44, 0.604, 7.67
     - 0.40, 0.752, 8.28
     - 0.45, 0.499, 5.65
   * - lo: segment spread of the switched node (ps), chain power (mW), off state
     - 0.83, 5.6, ok
     - 0.82, 8.9, ok
     - 2.05, 5.7, ok
     - 0.32, 9.1, ok
   * - startup: start_ns (limit 2000); pump: pump_ns (limit 2000)
     - 135.5; 342.3
     - 63.1; 145.6
     - 89.0; 414.5
     - 48.2; 194.9
   * - segments: ratio_error_pct (limit 1 %)
     - 0.0008
     - 0.0013
     - 0.0010
     - 0.0014
   * - tone: usb_dbm
     - -3.94
     - -0.06
     - -0.60
     - -3.32
   * - tone: cim3_dbc
     - -48.0
     - -53.3
     - -45.5
     - -48.8
   * - tone: margin_gm_mv, margin_casc_mv
     - 111, 115
     - 112, **16.8**
     - 121, **-23.3**
     - 121, 424
   * - tone: index_peak, dvcasc_mv
     - 0.46, 0.20
     - 0.48, 0.50
     - 0.44, 0.29
     - 0.48, 0.89
   * - tone: stress_gm_v (vdd max 1.32 V)
     - 1.096
     - **1.330**
     - 1.115
     - 1.318
   * - tone: lo_dbc, image_dbc, no mismatch
     - -61.5, -90.7
     - -65.1, -97.5
     - -63.7, -95.3
     - -63.1, -86.5
   * - tone: supply_mw
     - 49.6
     - 76.9
     - 58.3
     - 72.6

Every row of the specification holds at the four crossings. Some design
targets do not, and they stand in the pending list. The cascode's margin at
the output trough falls to 16.8 and -23.3 mV where vddhv is 1.35 V and the
transconductance is highest (ff at -30 C, and ss with bcs passives), because
the output swings past the 0.35 V of the plan (usb_dbm -0.06 and -0.60)
while vcasc, referenced to ground, sits high at the slow process. Counter-IM
there reads -53.3 and -45.5 dBc, inside the specification's -40 dBc but at
ss with bcs passives past the -46 dBc that the design keeps elsewhere. The
transconductor sees 1.330 V between two terminals at ff and -30 C, 10 mV
over vdd max, inside the kit's 1.6 V. Runs: bias at commit
54573a1, lo at commit e84626f, segments at commit e18748e, startup at commit
ecbcdd9 and tone at commit 0bee04d (the cascode metal and the pump as in the
CI run of edadebc), each
with `signoff sim signoff/records/CONFIG.toml BENCH --corner C --samples 0`,
and the pump bench at commit 58bcd61, after the pump's rest switch, clamp
and wells changed.
