Design review
=============

The plan was reviewed before design by reviewers who had no part in it, each
working concrete failing cases through it by hand. The table keeps each
finding, the fix that went into the plan and the run that covers it now.
Every figure is from the schematic, the whole circuit on transistors with
estimated wire loads. No layout is extracted and no model is built yet.
"Full run" means `signoff run signoff/upconverter.toml` in a clean clone of
commit 0f6ef5a, and "lo run" means
`signoff sim signoff/upconverter.toml lo --corner tt` on the same circuit
files.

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
       in-phase part of the output current). Full run: -2.17 dBm and
       3.21 mA.
       The tone bench's own iout_ma is the whole current through the 0 V
       probes, 5.4 mA, because it includes the reactive current that the
       balun returns to the IP's output capacitance.
   * - 2
     - No operating point for the transconductor: 0.40 V of Id/gm_eff did not
       fit a 0.6 V vcm, and 0.2 V a pin drove the device to cut-off.
     - serious
     - Full scale 0.1 V a pin, index 0.5, vcm from the stack.
     - Bench tone prints vcm and cim3_dbc at every corner, and bench startup
       prints vcm. Full run at tt: vcm 0.555 V, counter-IM -46.9 dBc.
   * - 3
     - No headroom at the crest at the slow corner: the transconductor runs
       in triode, so output power and counter-IM fail there.
     - serious
     - Budget at the crest, cascode gate within 20 mV of vddhv, wide
       cascodes. The fall-back is a cascode gate above vddhv, reviewed
       first.
     - Bench tone prints margin_gm_mv and margin_casc_mv, the least
       Vds - Vdsat while the device conducts. Full run: 66 mV at tt,
       -11 mV at slow, where counter-IM reads -38.5 dBc and misses its limit.
       Open, see the pending list. The crossed corners are not run yet.
   * - 4
     - Noise referred through the balun at the wrong frequency in a frozen
       state, so the carrier would read 45 to 50 dB low.
     - serious
     - Outputs held at AC ground by 0 V probes, carrier from a transient,
       both referred through the balun's transimpedance at LO + fbb and
       LO + 80 MHz.
     - Known-answer tests in tests/noise.test. Full run at tt: bench noise
       gives a carrier of -2.07 dBm against the tone bench's -2.17 dBm.
   * - 5
     - Baseband full scale and vcm inconsistent, and at slow vcm plus a
       0.2 V peak rose above vdd.
     - serious
     - Full scale 0.1 V a pin, vcm 0.6 to 0.8 V, vcm plus full scale at
       least 0.15 V below vdd.
     - Bench tone prints crest_margin, vdd at the pin less vcm and the peak.
       Full run: 0.52 V at tt, 0.38 V at slow. vcm is 0.555 V at tt, below
       the planned range, which the lower degeneration and the wider device
       set.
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
     - Bench startup at every corner, start_ns. Full run: 93 ns at tt, 112 ns
       at slow, 82 ns at fast. The planted fault startup_injector_on_p shows
       the bench catching a dead core.
   * - 8
     - LO absent turned every position on, 24 mA from vddhv with no output.
     - minor
     - LO chain polarity so that LO pins held low leave every switched node
       high.
     - Bench tone, a second transient with the LO sources at 0 V:
       lo_absent_vddhv_ma and lo_absent_vdd_ma. Full run at tt: 0.098 mA
       and 0.119 mA, the bias currents alone. Lo run, case C (LO held low):
       off_leak_ok = 1 and idle_uw 0.07 uW for one chain.
   * - 9
     - LO chain power budget low.
     - minor
     - LO chains budgeted at 20 to 25 mW, whole circuit about 55 mW.
     - Bench tone prints vdd_mw and vddhv_mw. Full run at tt: 28.1 mW from
       vdd (LO chains, switch inverters and bias), 55.7 mW in all. Lo run:
       7.2 mW for one chain with stand-in switch inverters, so the four
       chains are about 3 mW over their budget.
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
     - Timed while designing at tt: a whole-circuit tone run takes about
       2 minutes of one core with the default tolerance (4.5 minutes at
       reltol = 1e-4), and the noise bench about 6. The full run took
       34 minutes on 8 cores, 14 of them for the planted faults.
   * - 12
     - LO leakage near -37.5 dBc over 20 seeds, and the 2 nm length spread
       does not shrink with width.
     - minor
     - Transconductor L of 0.3 um, budget -37 dBc.
     - Bench tone lo_dbc over the 20 fixed seeds at tt. Full run: worst
       -42.5 dBc.
