# CDMA PCS transmit up-converter on IHP SG13G2: datasheet

The up-converter turns I and Q baseband voltages and a quadrature 2 GHz LO into a differential RF current for an off-core balun, with no driver amplifier and no SAW filter after it. Each path is a double-balanced switched-transconductance mixer: degenerated sg13_lv transconductors whose common source is switched by the LO, each drain reaching the output through an sg13_hv cascode whose gate a small LO-clocked pump lifts above vddhv. The paths are split into segments of 1, 1, 2 and 4 units, so the gain steps by 6 dB over 18 dB. It delivers about -1 dBm into 50 ohm at the typical corner, with its noise at the 80 MHz receive offset near -157 dBc/Hz.

## Block diagram

```
  en, g1, g2, g4 --> seg_enable --> lo_chain gates, one per segment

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
| outp, outn | out | vddhv +- 0.35 V | RF current into the balun primary, DC through its centre tap |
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
| LO | 2 GHz square waves, 0 to vdd, 25 ps edges, through 100 ohm |
| Baseband source | 100 ohm a pin, centred on vcm; full-scale test tone at fLO/64 = 31.25 MHz |
| Load | balun with Q = 8 on both windings, about 200 ohm differential at the primary, 50 ohm secondary |

The corners are typical (tt, 1.2 V, 1.5 V, 27 C), slow (ss with wcs passives, 1.08 V, 1.35 V, -30 C) and fast (ff with bcs passives, 1.32 V, 1.65 V, 85 C). Four crossings of process, supply and temperature were also run once (doc/design_review.rst, "Crossed corners").

## Gain settings

| en | g1 | g2 | g4 | Active units | Output power at tt (dBm) |
|---|---|---|---|---|---|
| 1 | 0 | 0 | 0 | 1 | -20.26 (model -20.26) |
| 1 | 1 | 0 | 0 | 2 | -14.09 (model -14.08) |
| 1 | 1 | 1 | 0 | 4 | -7.75 (model -7.73) |
| 1 | 1 | 1 | 1 | 8 | -1.17 (model -1.08) |
| 0 | x | x | x | 0 | off: every switched node high, no output |

The gain bench of the release run gives these figures on the extracted core. Any other combination of g1, g2 and g4 sets 1 + g1 + 2 g2 + 4 g4 units (for example g2 alone gives 3), which no bench runs.

## Performance

The table comes from the release run, `signoff run signoff/upconverter.toml --release` at commit 9ce36af, whose benches are also the CI run's. The whole-circuit benches (tone, gain, noise) simulate the project's extraction of mixer_path in both paths and every other block as a schematic with estimated wire loads, which the table calls the extracted core. Min and max are over tt, slow and fast, or over the 20 fixed mismatch seeds at tt for image and LO leakage, whose Typ is their mean. The margin is to the nearer limit at the worst value, and a negative margin is a miss. The noise is an estimate from .noise on frozen LO states, because ngspice has no periodic noise analysis. The table is written by tcl/datasheet_table.tcl from the run's values.csv (`tclsh tcl/datasheet_table.tcl signoff/upconverter.limits.toml build/signoff/upconverter "release run of 9ce36af"`).

| Row | Conditions | Min | Typ | Max | Limit | Margin | Unit | Source |
|---|---|---|---|---|---|---|---|---|
| Output power at maximum gain, full-scale tone, into 50 ohm (extracted core) | tt, slow, fast | -2.346 | -1.175 | -0.535 | at least -6 | 3.654 | dBm | extracted core, release run of 9ce36af |
| Whole circuit on transistors, wanted sideband at the typical corner | tt | -1.175 | -1.175 | -1.175 | at least -6 | 4.825 | dBm | extracted core, release run of 9ce36af |
| Receive-band noise at 80 MHz offset at full output, estimate from .noise (extracted core) | tt, slow, fast | -158.5 | -157.4 | -156.6 | at most -148 | 8.585 | dBc/Hz | extracted core, release run of 9ce36af |
| Receive-band noise, stretch | tt, slow, fast, stretch | -158.5 | -157.4 | -156.6 | at most -155 | 1.585 | dBc/Hz | extracted core, release run of 9ce36af |
| Gain step from 1 to 2 active units | tt, slow, fast | 6.174 | 6.174 | 6.177 | at least 5.5, at most 6.5 | 0.323 | dB | extracted core, release run of 9ce36af |
| Gain step from 2 to 4 active units | tt, slow, fast | 6.286 | 6.337 | 6.360 | at least 5.5, at most 6.5 | 0.140 | dB | extracted core, release run of 9ce36af |
| Gain step from 4 to 8 active units | tt, slow, fast | 6.431 | 6.578 | 6.682 | at least 5.5, at most 6.5 | -0.182 | dB | extracted core, release run of 9ce36af |
| Gain range from 1 to 8 active units | tt, slow, fast | 18.89 | 19.09 | 19.22 | at least 17.5, at most 18.5 | -0.717 | dB | extracted core, release run of 9ce36af |
| Image at maximum gain, every mismatch sample, before trim | tt, 20 mismatch samples | -59.33 | -47.10 | -37.25 | at most -28 | 9.245 | dBc | extracted core, release run of 9ce36af |
| Image, stretch | tt, 20 mismatch samples, stretch | -59.33 | -47.10 | -37.25 | at most -35 | 2.245 | dBc | extracted core, release run of 9ce36af |
| LO leakage at maximum power, every mismatch sample, before trim | tt, 20 mismatch samples | -59.81 | -49.69 | -38.42 | at most -35 | 3.420 | dBc | extracted core, release run of 9ce36af |
| Counter-intermodulation at LO minus three times the tone | tt, slow, fast | -51.59 | -50.32 | -48.10 | at most -40 | 8.095 | dBc | extracted core, release run of 9ce36af |
| Whole-circuit supply power at maximum gain | tt | 66.92 | 66.92 | 66.92 | at most 80 | 13.08 | mW | extracted core, release run of 9ce36af |
| Beta-multiplier bias start-up after the supply ramp | tt, slow, fast | 64.36 | 69.65 | 91.15 | at most 2000 | 1908.9 | ns | schematic, release run of 9ce36af |
| Model output power against the transistors, worst gain setting | tt, slow, fast | 0.066 | 0.091 | 0.106 | at most 0.5 | 0.394 | dB | model against the extracted core, release run of 9ce36af |

![Output spectrum](spectrum.png)

![Output power against gain setting](gain.png)

![Output power and counter-IM against baseband amplitude](linearity.png)

![Noise estimate by term](noise.png)

Two rows miss, both on the gain steps of the extracted core: the step from 4 to 8 units reads 6.58 and 6.68 dB at tt and fast (limit 6 +- 0.5 dB), and the range reads 18.89 to 19.22 dB (limit 18 +- 0.5 dB), while the schematic meets both at 5.99 and 18.00 dB. The output a unit grows as units are added, because enabled and disabled segments load the output differently even in a frozen LO state, and the switching into the balun adds as much again. The model built from the loaded switching runs reproduces this within 0.11 dB, and the eight trials recorded in doc/failures.rst found no drawn fix. Both rows stand in signoff/pending.

Other figures of the release run at tt, slow and fast (tone bench, extracted core):

| Figure | tt | slow | fast |
|---|---|---|---|
| Transconductor margin at the crest, margin_gm_mv | 123 | 135 | 135 |
| Cascode margin at the trough, margin_casc_mv | 181 | 117 | 232 |
| Peak modulation index | 0.47 | 0.46 | 0.45 |
| vcm (V) | 0.621 | 0.718 | 0.537 |
| vcasc (V) | 1.637 | 1.719 | 1.590 |
| Change of vcasc over the record, dvcasc_mv | 1.45 | 2.46 | 0.91 |
| Worst voltage across the transconductor (V) | 1.212 | 1.111 | 1.320 |
| vdd and vddhv power (mW) | 30.8, 36.1 | 23.0, 29.3 | 39.9, 41.2 |

## Real-number model

model/upconverter.sv is a complex-envelope model of the IP around the LO for Verilator. Each path's transconductor compresses its own baseband, the active segments' transconductance and the switching wave's fundamental turn it into output current, the Q path enters with its gain ratio and quadrature error, the LO leakage adds, and the output network's transimpedance of the active setting turns the current into load voltage, with the noise floor added as white noise. model/README.md gives its equations, ports and parameter file.

The gain bench writes the model's parameters at each corner from block simulations of the same netlists, in the same command, and then runs the model beside the transistors:

| Parameter | From |
|---|---|
| gm of each segment | frozen LO states at each setting, AC at fbb on the I pins, outputs at AC ground |
| c3, c5 | frozen LO states at 8 units, DC sweep of the I pins to +-0.15 V |
| switch_a1, q_gain_ratio, quad_error_deg, leakage | the LO running with DC on the I or Q pins, outputs at AC ground, LO fundamental of the output current |
| zt at each setting | AC of the balun with the IP attached in a frozen state, scaled by the LO running into the balun at that setting over the frozen network at fLO |
| noise floor | .noise in the four frozen LO states, device noise white, source noise folded |

| Corner | Model at 1, 2, 4, 8 units (dBm) | Transistors (dBm) | model_error_db | Model image, LO, counter-IM at 8 units (dBc) | Model noise floor (dBc/Hz) |
|---|---|---|---|---|---|
| tt | -20.26, -14.08, -7.73, -1.08 | -20.26, -14.09, -7.75, -1.17 | 0.091 | -107.5, -61.9, -52.4 | -158.7 |
| slow | -21.24, -15.05, -8.75, -2.24 | -21.24, -15.06, -8.78, -2.35 | 0.107 | -105.6, -61.9, -53.3 | -159.3 |
| fast | -19.75, -13.57, -7.20, -0.47 | -19.75, -13.58, -7.22, -0.53 | 0.066 | -117.9, -61.6, -52.2 | -157.9 |

The model's figures are from the release run's gain bench, model against the extracted core, and model_agreement holds them to 0.5 dB. Its image is that of the nominal circuit, with no mismatch, and its noise floor leaves out the LO chains' jitter, which the noise bench adds (-165.3 dBc/Hz at tt). Its counter-IM is 2 dB below the tone bench's. The model takes its third-order term from the frozen DC curve alone, and what the switching and the output swing add to it has not been separated. With the planted fault segment2_one_unit, the model's step from 2 to 4 units reads 3.80 dB against 6.35 dB, as the transistors' does (doc/design_review.rst, "Model and planted faults").

## Records from the model

Runs too long for CI use the model with the parameters that the gain bench wrote at tt in the release run.

`make linearity` sweeps the full-scale tone from 20 dB below to 3 dB above full scale at 8 units (build/linearity/linearity.txt):

| Baseband level (dB of full scale) | -20 | -10 | -6 | -3 | 0 | +1 | +2 | +3 |
|---|---|---|---|---|---|---|---|---|
| Output power (dBm), model | -21.02 | -11.03 | -7.04 | -4.05 | -1.08 | -0.10 | 0.88 | 1.85 |
| Compression (dB), model | 0.001 | 0.006 | 0.015 | 0.031 | 0.062 | 0.078 | 0.100 | 0.127 |
| Counter-IM (dBc), model | -92.8 | -72.7 | -64.7 | -58.6 | -52.4 | -50.3 | -48.1 | -46.0 |

The tone bench at tt reads -1.18 dBm and -50.3 dBc at full scale (transistors, extracted core), 0.09 dB below and 2.0 dB above the model. Compression stays at 0.13 dB at 3 dB past full scale. The model's fifth-order curve puts its input 1 dB compression point 10.7 dB above full scale (8.7 dBm out), far outside the swept range, so that figure describes the polynomial and not the circuit, whose modulation index reaches 1 near twice full scale. The gain bench fits the curve to its DC sweep of +-0.15 V differential, 2.5 dB below full scale. A copy of that deck swept to +-0.3 V at tt (run by hand at commit 706b727) fits c3 = -0.2295 against -0.2297 per V^2 and gives the same compression and counter-IM within 0.07 dB at 3 dB past full scale, so the sweep's range moves none of these figures.

`make spectrum` drives the model at 8 units with QPSK at 1.2288 Mcps, shaped by a raised cosine of rolloff 0.2, with its level set so that 1 in 10^4 of the I and Q samples passes full scale (0.0975 V rms differential), over 2^20 samples with the noise on (build/spectrum/acpr.txt, model result):

| Figure | Lower | Upper |
|---|---|---|
| ACPR at 885 kHz in 30 kHz (dBc) | -73.4 | -73.4 |
| ACPR at 1.98 MHz in 30 kHz (dBc) | -110.2 | -110.5 |

The channel power in 1.23 MHz is -4.33 dBm, and the floor 4 to 9 MHz off the LO reads -159.8 dBm/Hz, as the parameters set it. At 1.98 MHz the ratio is the noise floor's. The model has no memory, so these ratios hold only its third and fifth-order terms and its noise; the baseband filter's own distortion is outside the IP.

## Power and noise budget

doc/budget.rst sets every noise term and every rail's power per block beside the plan's budget.

## Layout

![mixer_path layout](layout.png)

The I-path segment array is drawn in Magic from the kit's device generators (README.md, "Layout"). Both paths simulate its extraction in every whole-circuit bench.
