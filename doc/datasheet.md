# CDMA PCS transmit up-converter on IHP SG13G2: datasheet

The up-converter turns I and Q baseband voltages and a quadrature 2 GHz LO into a differential RF current for an off-core balun, with no driver amplifier and no SAW filter after it. Each path is a double-balanced switched-transconductance mixer: degenerated sg13_lv transconductors whose common source is switched by the LO, each drain reaching the output through an sg13_hv cascode whose gate a small LO-clocked pump lifts above vddhv. The paths are split into segments of 1, 1, 2 and 4 units, so the gain steps by 6 dB over 18 dB. It delivers about -1.3 dBm into 50 ohm at the typical corner, with its noise at the 80 MHz receive offset near -157 dBc/Hz.

## Block diagram

```
  en, LO pins --> lo_detect --> seg_enable (with g1, g2, g4) --> lo_chain gates, one per segment

  loip, loin --> lo_chain x2 --> switch inverters of the I path
  loqp, loqn --> lo_chain x2 --> switch inverters of the Q path

  bbip, bbin --> mixer_path (I) --+
                                  +--> outp, outn --> balun (Q = 8, centre tap to vddhv) --> 50 ohm
  bbqp, bbqn --> mixer_path (Q) --+
                     ^
                     | vcasc, the cascode gates
  bias_core --+--> casc_bias (pump clocked from the four LO pins, level stack)
              +--> vcm_ref --> vcm, to the baseband filter's common-mode loop
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| bbip, bbin, bbqp, bbqn | in | vcm +- 0.1 V | I and Q baseband, full scale 0.1 V peak a pin (0.2 V differential) |
| loip, loin, loqp, loqn | in | 0 to vdd | quadrature LO, 2 GHz, 50 % duty, Q lagging I |
| outp, outn | out | vddhv, with the wanted line's planned swing of 0.35 V peak a pin; the common mode dips at the baseband's crests, so each pin goes further below vddhv than that | RF current into the balun primary, DC through its centre tap |
| vcm | out | 0.50 to 0.75 V | common mode that the baseband filter holds its outputs to |
| en, g1, g2, g4 | in | vdd logic | master enable and segment enables, static |
| vdd | supply | 1.08 to 1.32 V | bias, LO chains, pump clocks, transconductors |
| vddhv | supply | 1.35 to 1.65 V | cascode bias and the output current's return |
| gnd | ground | | |

## Operating conditions

| Condition | Value |
|---|---|
| vdd | 1.08 to 1.32 V (1.2 V typical) |
| vddhv | 1.35 to 1.65 V (1.5 V typical) |
| Temperature | -30 to 85 C (27 C typical) |
| LO | 2 GHz square waves, 0 to vdd, 25 ps edges, through 100 ohm; every pin must toggle, so no half period or gap may exceed about 6 ns (an LO above about 86 MHz) |
| Baseband source | 100 ohm a pin, centred on vcm; full-scale test tone at fLO/64 = 31.25 MHz |
| Load | balun with Q = 8 on both windings, about 200 ohm differential at the primary, 50 ohm secondary |

The corners are typical (tt, 1.2 V, 1.5 V, 27 C), slow (ss with wcs passives, 1.08 V, 1.35 V, -30 C) and fast (ff with bcs passives, 1.32 V, 1.65 V, 85 C). Four crossings of process, supply and temperature were also run once (doc/design_review.rst, "Crossed corners").

## Gain settings

| en | g1 | g2 | g4 | Active units | Output power at tt (dBm) |
|---|---|---|---|---|---|
| 1 | 0 | 0 | 0 | 1 | -19.51 (model -19.42) |
| 1 | 1 | 0 | 0 | 2 | -13.48 (model -13.40) |
| 1 | 1 | 1 | 0 | 4 | -7.43 (model -7.37) |
| 1 | 1 | 1 | 1 | 8 | -1.33 (model -1.29) |
| 0 | x | x | x | 0 | off: every switched node high, no output |

The gain bench of the CI run of ed75762 gives these figures on the extracted core. With every LO pin toggling, lo_detect passes en to the segments; an LO stopped at any level turns them off (Stopped LO, below). Any other combination of g1, g2 and g4 sets 1 + g1 + 2 g2 + 4 g4 units (for example g2 alone gives 3), which no bench runs.

## Performance

The table comes from the CI run of commit ed75762, `.ci/run` in a clean clone, which ended with SIGNOFF PASS. The whole-circuit benches (tone, gain, noise) run on the extracted core (mixer_path extracted, the other five blocks schematic with estimated wire loads). Min and max are over tt, slow and fast, or over the 20 fixed mismatch seeds at tt for image and LO leakage, whose Typ is their mean. The margin is to the nearer limit at the worst value, and a negative margin is a miss. The noise is an estimate from .noise on frozen LO states, because ngspice has no periodic noise analysis. The table is written by tcl/datasheet_table.tcl from the run's values.csv (`tclsh tcl/datasheet_table.tcl signoff/upconverter.limits.toml build/signoff/upconverter "CI run of ed75762"`).

| Row | Conditions | Min | Typ | Max | Limit | Margin | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| Output power at maximum gain, full-scale tone, into 50 ohm (extracted core) | tt, slow, fast | -1.866 | -1.332 | -1.332 | at least -6 | 4.134 | dBm | extracted core, CI run of ed75762 |
| Whole circuit on transistors, wanted sideband at the typical corner | tt | -1.332 | -1.332 | -1.332 | at least -6 | 4.668 | dBm | extracted core, CI run of ed75762 |
| Receive-band noise at 80 MHz offset at full output, estimate from .noise (extracted core) | tt, slow, fast | -158.2 | -157.1 | -156.2 | at most -148 | 8.190 | dBc/Hz | extracted core, CI run of ed75762 |
| Receive-band noise, stretch | tt, slow, fast, stretch | -158.2 | -157.1 | -156.2 | at most -155 | 1.190 | dBc/Hz | extracted core, CI run of ed75762 |
| Gain step from 1 to 2 active units | tt, slow, fast | 6.029 | 6.032 | 6.048 | at least 5.5, at most 6.5 | 0.452 | dB | extracted core, CI run of ed75762 |
| Gain step from 2 to 4 active units | tt, slow, fast | 6.027 | 6.051 | 6.063 | at least 5.5, at most 6.5 | 0.437 | dB | extracted core, CI run of ed75762 |
| Gain step from 4 to 8 active units | tt, slow, fast | 6.004 | 6.095 | 6.163 | at least 5.5, at most 6.5 | 0.337 | dB | extracted core, CI run of ed75762 |
| Gain range from 1 to 8 active units | tt, slow, fast | 18.08 | 18.18 | 18.26 | at least 17.5, at most 18.5 | 0.245 | dB | extracted core, CI run of ed75762 |
| Image at maximum gain, every mismatch sample, before trim | tt, 20 mismatch samples | -58.54 | -44.84 | -35.49 | at most -28 | 7.488 | dBc | extracted core, CI run of ed75762 |
| Image, stretch | tt, 20 mismatch samples, stretch | -58.54 | -44.84 | -35.49 | at most -35 | 0.488 | dBc | extracted core, CI run of ed75762 |
| LO leakage at maximum power, every mismatch sample, before trim | tt, 20 mismatch samples | -55.41 | -47.82 | -40.05 | at most -35 | 5.050 | dBc | extracted core, CI run of ed75762 |
| Counter-intermodulation at LO minus three times the tone | tt, slow, fast | -52.43 | -52.43 | -50.69 | at most -40 | 10.69 | dBc | extracted core, CI run of ed75762 |
| Whole-circuit supply power at maximum gain | tt | 67.02 | 67.02 | 67.02 | at most 80 | 12.98 | mW | extracted core, CI run of ed75762 |
| Beta-multiplier bias start-up after the supply ramp | tt, slow, fast | 64.53 | 64.53 | 70.04 | at most 2000 | 1930.0 | ns | schematic, CI run of ed75762 |
| Cascode-gate pump start from rest after the LO starts: vcasc settled within 10 mV of its running level with the stack feed in control | tt, slow, fast | 147.8 | 223.7 | 533.7 | at most 2000 | 1466.3 | ns | schematic, CI run of ed75762 |
| Model output power against the transistors, worst gain setting | tt, slow, fast | 0.060 | 0.090 | 0.129 | at most 0.5 | 0.371 | dB | model against the extracted core, CI run of ed75762 |

![Output spectrum](spectrum.png)

![Output power against gain setting](gain.png)

![Output power and counter-IM against baseband amplitude](linearity.png)

![Noise estimate by term](noise.png)

Every row holds at every corner. The gain steps hold on the extracted core because the cascodes' drain and source metal no longer run side by side: at 10 fF a unit that coupling made the output a unit grow with the number of units, and the range read 18.89 to 19.22 dB at the release run of 9ce36af. The narrowest margins are the image stretch target's 0.49 dB over the 20 seeds and the range's 0.24 dB at fast. The balun's primary resonates at fLO + fbb with the extracted core attached at tt (2031 MHz at 8 units, gain bench), and at 1973 and 2094 MHz at slow and fast, where the balun's MIM capacitors follow the passives' corner.

Other figures of the CI run at tt, slow and fast (tone bench, extracted core; pump bench, schematic):

| Figure | tt | slow | fast |
|---|---|---|---|
| Transconductor margin at the crest, margin_gm_mv | 114 | 127 | 122 |
| Cascode margin at the trough, margin_casc_mv | 192 | 89 | 271 |
| Peak modulation index | 0.47 | 0.46 | 0.45 |
| vcm (V) | 0.621 | 0.718 | 0.537 |
| vcasc (V) | 1.622 | 1.709 | 1.569 |
| Change of vcasc over the record, dvcasc_mv | 0.05 | 0.48 | 0.45 |
| Worst voltage across the transconductor (V) | 1.211 | 1.111 | 1.320 |
| vdd and vddhv power (mW) | 31.0, 36.0 | 23.2, 29.3 | 40.1, 41.0 |
| Cascode gate settled after the LO starts from rest, pump_ns | 224 | 534 | 148 |

## Stopped LO

lo_detect passes en to the segments only while every LO pin toggles, so an LO that stops at any logic level turns the mixer off whatever the pins hold. The records bench lo_stopped runs the LO for 40 ns and then holds the pins low, high, frozen where a running LO stands, with the I pins both high, or with the Q pins both low (extracted core, commit 9dd0ac6):

| Corner | Running, vdd and vddhv (mA) | 90 to 100 ns after the stop (mA) | en leaves the segments after (ns) |
|---|---|---|---|
| tt | 26.6, 24.0 | 0.42, 0.034 | 9.7 to 9.9 |
| slow | 22.1, 21.7 | 0.32, 0.003 | 12.9 to 13.2 |
| fast | 31.4, 25.0 | 0.58, 0.064 | 8.5 to 8.8 |
| ss, 85 C, 1.08 V, 1.35 V | 22.3, 19.4 | 0.36, 0.004 | 17.5 to 17.8 |
| ff, -30 C, 1.32 V, 1.35 V | 30.8, 28.1 | 0.50, 0.037 | 5.7 to 5.8 |

The pump and vcasc are left alone, so after a short stop the output returns with the LO's first edges and the feed's recovery of the cascodes' charge, and after a stop of more than about a microsecond with a pump start from rest (224, 534 and 148 ns at tt, slow and fast). Because the detector needs an edge on every pin within about 6 ns at ff, -30 C, the LO must run above about 86 MHz, with no gap longer than that. With en low and the pins static, each static pin's charger holds a node against its leak, about 5 to 15 uA from vdd (reasoned at the detector's review, not simulated on the whole circuit).

## Real-number model

model/upconverter.sv is a complex-envelope model of the IP around the LO for Verilator. Each path's transconductor compresses its own baseband, the active segments' transconductance and the switching wave's fundamental turn it into output current, the Q path enters with its gain ratio and quadrature error, the LO leakage adds, and the output network's transimpedance of the active setting turns the current into load voltage, with the noise floor added as white noise. model/README.md gives its equations, ports and parameter file.

The gain bench writes the model's parameters at each corner from block simulations of the same netlists, in the same command, and then runs the model beside the transistors:

| Parameter | From |
|---|---|
| gm of each segment | frozen LO states at each setting, AC at fbb on the I pins, outputs at AC ground |
| c3, c5 | frozen LO states at 8 units, DC sweep of the I pins to +-0.15 V |
| switch_a1, q_gain_ratio, quad_error_deg, leakage | the LO running with DC on the I or Q pins, outputs at AC ground, LO fundamental of the output current |
| zt at each setting | the balun alone, loaded by 50 ohm (AC, z11 and z21), and the IP's output admittance y at the setting from a run with the LO running, the baseband at its DC operating point and the outputs driven around vddhv at fLO + fbb with the setting's planned swing, without the balun: zt = abs(z21 / (1 + z11 y)) |
| noise floor | .noise in the four frozen LO states, device noise white, source noise folded |

| Corner | Model at 1, 2, 4, 8 units (dBm) | Transistors (dBm) | model_error_db | Model image, LO, counter-IM at 8 units (dBc) | Model noise floor (dBc/Hz) |
|---|---|---|---|---|---|
| tt | -19.42, -13.40, -7.37, -1.29 | -19.51, -13.48, -7.43, -1.33 | 0.090 | -109.6, -63.6, -52.2 | -157.8 |
| slow | -19.81, -13.80, -7.79, -1.80 | -19.94, -13.90, -7.87, -1.86 | 0.129 | -106.5, -63.5, -53.2 | -158.6 |
| fast | -19.60, -13.57, -7.52, -1.38 | -19.66, -13.63, -7.56, -1.40 | 0.060 | -120.9, -63.4, -51.9 | -156.8 |

The model's figures are from the CI run's gain bench, model against the extracted core, and model_agreement holds them to 0.5 dB. No parameter comes from a run of the IP into the balun: the output network is the balun alone with the IP's output admittance beside it, which the admittance runs give as 245 to 292 uS and 667 to 686 fF differential at tt (fewer units conduct more and hold less), so the model's agreement is a result and not a copy of the transistors' level. Its image is that of the nominal circuit, with no mismatch, and its noise floor leaves out the LO chains' jitter, which the noise bench adds (-165.3 dBc/Hz at tt). Its counter-IM is 0.2 dB above the tone bench's at tt. The model takes its third-order term from the frozen DC curve alone, and what the switching and the output swing add to it has not been separated. With the planted fault segment2_one_unit, which enters segment 2 at one unit in the schematic and the layout's slot list, the model's step from 2 to 4 units reads 3.53 dB in the faults check of the CI run, which fails `make model-steps` on it (doc/design_review.rst, "Model and planted faults").

## Records from the model

Runs too long for CI use the model with the parameters that the gain bench wrote at tt in the CI run of ed75762.

`make linearity` sweeps the full-scale tone from 20 dB below to 3 dB above full scale at 8 units (build/linearity/linearity.txt):

| Baseband level (dB of full scale) | -20 | -10 | -6 | -3 | 0 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|---|
| Output power (dBm), model | -21.23 | -11.23 | -7.24 | -4.26 | -1.29 | -0.31 | 0.67 | 1.64 |
| Compression (dB), model | 0.001 | 0.006 | 0.015 | 0.031 | 0.063 | 0.080 | 0.101 | 0.129 |
| Counter-IM (dBc), model | -92.7 | -72.6 | -64.5 | -58.4 | -52.2 | -50.1 | -48.0 | -45.8 |

The tone bench at tt reads -1.33 dBm and -52.4 dBc at full scale (transistors, extracted core, CI run), 0.04 dB below and 0.2 dB below the model. Compression stays at 0.13 dB at 3 dB past full scale. The model's fifth-order curve puts its input 1 dB compression point 10.6 dB above full scale (8.4 dBm out), far outside the swept range, so that figure describes the polynomial and not the circuit, whose modulation index reaches 1 near twice full scale. The gain bench fits the curve to its DC sweep of +-0.15 V differential, 2.5 dB below full scale. A copy of that deck swept to +-0.3 V at tt (run by hand at commit 706b727) fits c3 = -0.2295 against -0.2297 per V^2 and gives the same compression and counter-IM within 0.07 dB at 3 dB past full scale, so the sweep's range moves none of these figures.

`make spectrum` drives the model at 8 units with QPSK at 1.2288 Mcps, shaped by a raised cosine of rolloff 0.2, with its level set so that 1 in 10^4 of the I and Q samples passes full scale (0.0975 V rms differential), over 2^20 samples with the noise on (build/spectrum/acpr.txt, model result):

| Figure | Lower | Upper |
|---|---|---|
| ACPR at 885 kHz in 30 kHz (dBc) | -73.3 | -73.3 |
| ACPR at 1.98 MHz in 30 kHz (dBc) | -109.3 | -109.6 |

The channel power in 1.23 MHz is -4.54 dBm, and the floor 4 to 9 MHz off the LO reads -159.1 dBm/Hz, as the parameters set it. At 1.98 MHz the ratio is the noise floor's. The model has no memory, so these ratios hold only its third and fifth-order terms and its noise; the baseband filter's own distortion is outside the IP.

## Power and noise budget

doc/budget.rst sets every noise term and every rail's power per block beside the plan's budget.

## Layout

![mixer_path layout](layout.png)

The I-path segment array is drawn in Magic from the kit's device generators (README.md, "Layout"). Both paths simulate its extraction in every whole-circuit bench.
