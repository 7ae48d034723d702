# Real-number model

upconverter_model (model/upconverter.sv) is a complex-envelope model of the up-converter around the LO, written in SystemVerilog for Verilator. Each sample takes the differential I and Q baseband voltages and the enable pins and gives the peak phasor of the load voltage, so that v_load(t) = Re{(env_re + j env_im) e^(j wLO t)}. The equations are those of the signal path:

- G = gm_seg0_s + g1 gm_seg1_s + g2 gm_seg2_s + g4 gm_seg4_s while en is high, and 0 otherwise. The Q path has q_gain_ratio G.
- Each transconductor compresses its own baseband, f(v) = v + c3 v^3 + c5 v^5, so a single-sideband tone makes its counter-IM at LO - 3 fbb.
- The current envelope is i_env = switch_a1 (G f(bb_i) + j q_gain_ratio G f(bb_q) e^(-j phi)) + (leak_re_a + j leak_im_a), with phi = quad_error_deg. For a balanced tone x this is alpha x + beta conj(x) with alpha = (1 + c) / 2, beta = (1 - c) / 2 and c = q_gain_ratio e^(-j phi), so the image is 20 log10(|beta| / |alpha|).
- env = zt i_env, where zt is zt_1_ohm, zt_2_ohm, zt_4_ohm or zt_8_ohm for 1, 2, 4 or 8 active units. For 3, 5, 6 or 7 units zt is interpolated linearly in ln(units) between the two neighbours.
- White noise is added with a variance of S_v fs on each of env_re and env_im, where S_v = noise_a2_hz zt_rx_ohm^2 is the single-sided load density and fs is the sample rate. The floor is then 10 log10(2 S_v / |A|^2) dBc/Hz against a line of envelope amplitude A, whose power is A^2 / (2 load_ohm).

The units are counted as 1 + g1 + 2 g2 + 4 g4, so every combination of the pins has its own count from 1 to 8. With en low the output is zero, leakage and noise included, because the leakage is the DC current that the LO switches. The noise comes from xorshift64* and Box-Muller, seeded through seed_noise. It is off while noise_on is low and when the seed is 0.

## Ports

| Port | Direction | Type | Function |
|---|---|---|---|
| clock | in | logic | one sample on each rising edge |
| en, g1, g2, g4 | in | logic | master enable and segment enables |
| bb_i, bb_q | in | real | differential baseband, V (full scale 0.2 V peak) |
| sample_rate_hz | in | real | sample rate, sets the noise variance |
| noise_on | in | logic | noise switch |
| env_re, env_im | out | real | load voltage phasor at the LO, V peak |

The testbench calls load_parameters(path) before the first clock edge and seed_noise(seed) before a noisy run.

## Parameter file

A parameter file holds `name = number` lines, with `#` comments and blank lines. Every key below must appear exactly once. A missing file, a missing, unknown or repeated key and a value that is not a decimal number each stop the run with $fatal, naming the file, the line and the key. The zt keys, load_ohm and flo_hz must be positive, and noise_a2_hz must not be negative.

| Key | Unit | Meaning |
|---|---|---|
| gm_seg0_s, gm_seg1_s, gm_seg2_s, gm_seg4_s | S | conversion transconductance of each segment in its on state, differential output current over differential input voltage, I path |
| q_gain_ratio | | Q path gain over I path gain |
| c3_per_v2, c5_per_v4 | 1/V^2, 1/V^4 | transconductor polynomial |
| switch_a1 | | fundamental of s - s bar (4/pi for an ideal square wave) |
| quad_error_deg | degree | extra lag of the Q path's LO |
| zt_1_ohm, zt_2_ohm, zt_4_ohm, zt_8_ohm | ohm | load volts over differential output current at LO + fbb, per setting |
| zt_rx_ohm | ohm | the same at LO + 80 MHz |
| leak_re_a, leak_im_a | A | LO leakage current |
| noise_a2_hz | A^2/Hz | differential output current noise |
| load_ohm | ohm | load resistance |
| flo_hz | Hz | LO frequency |

The differential output current is the current through the floating primary, (i_outp - i_outn) / 2. The gain bench (bench/gain.tcl) writes a parameter file at every corner from block simulations of the same netlists and runs the model beside the transistors; its model.params lies in the bench's run folder. tests/cases/model_typical.params holds the budget's figures at the typical corner instead (2.5 mA peak per transconductor at 0.2 V, 12.5 mS at 8 units, 86 ohm at every setting, the budget's 2 % and 2 degrees of I/Q error), for the known-answer tests.

## Testbench

model/upconverter_tb.sv is built with `make model` into build/model/upconverter_tb and driven by plusargs. Every run needs `+params=FILE`. Figures are printed as `name = number` lines, and a line that is exactly zero reads -300 dB. Each tone is also compared with the closed form above (alpha, beta and the harmonics of f), and the run exits non-zero when a check fails.

| Run | Other plusargs | Prints |
|---|---|---|
| `+run=settings` | | model_usb_1_dbm, model_usb_2_dbm, model_usb_4_dbm, model_usb_8_dbm, model_step_1_2_db, model_step_2_4_db, model_step_4_8_db, model_range_db, and at 8 units model_image_dbc, model_lo_dbc, model_cim3_dbc, model_noise_dbc_hz |
| `+run=units` | `+units=5,2` | model_usb_N_dbm, model_image_N_dbc, model_lo_N_dbc, model_cim3_N_dbc for each count in the order given |
| `+run=sweep` | `+from_db=-20 +to_db=3 +step_db=0.5 +out=FILE` | model_p1db_input_dbfs, model_p1db_input_v, model_p1db_output_dbm, model_usb_fullscale_dbm, model_cim3_fullscale_dbc, model_sweep_levels, and the table in FILE |
| `+run=spectrum` | `+samples=1048576 +segment=16384 +seed=1 +out=FILE` | baseband level, in-channel power, ACPR at 885 kHz and 1.98 MHz on either side, the measured and the set floor, and the density table in FILE |

A tone is the full-scale single-sideband tone at fLO/64 with Q lagging I by a quarter period, 256 samples over exactly one baseband period, with noise off. Single-bin DFTs read the wanted line at +fbb, the image at -fbb, the LO at 0 and the counter-IM at -3 fbb. The sweep runs at 8 units and refers the compression to the gain 60 dB below full scale. Its 1 dB point is bracketed on a 0.5 dB grid up to 20 dB above full scale and then bisected, so it is found even outside the table.

The spectrum run drives 8 units with QPSK at 1.2288 Mcps, 16 samples a chip, shaped by a raised cosine of rolloff 0.2 over 64 chips under a Kaiser window (beta 12). The data come from a fixed seed. The level is set so that 1 in 10^4 of the I and Q samples lies beyond 0.2 V differential (0.1 V a pin), which gives 0.0975 V rms. The density is a Welch average of Blackman-Harris windowed segments with half overlap. ACPR is the power in 30 kHz centred at each offset over the power in 1.23 MHz, and the floor is the mean density from 4 to 9 MHz off the LO, beyond every product of the fifth-order polynomial.

## Records

`make linearity` runs the sweep and writes build/linearity/linearity.txt, sweep.dat and figures.txt, and `make spectrum` writes build/spectrum/acpr.txt and psd.dat. Both take the parameters that the gain bench wrote at tt in a whole sign-off run (PARAMS, by default build/signoff/upconverter/spec/gain/tt/model.params), and linearity prints the tone bench's point at tt beside the model's (TRANSISTOR, by default that run's tone post.log).

With the typical file the model gives the figures below. They are model results, from the budget's parameters.

| Figure | Model |
|---|---|
| Output power at 1, 2, 4, 8 units | -19.31, -13.29, -7.27, -1.25 dBm |
| Gain steps, range | 6.02 dB each, 18.06 dB |
| Image, LO leakage, counter-IM at 8 units | -33.95, -36.95, -50.38 dBc |
| Noise floor at 8 units, full-scale tone | -157.49 dBc/Hz |
| Input 1 dB compression point | +10.82 dB of full scale (0.695 V differential peak), beyond the swept range |
| Output 1 dB compression point | 8.65 dBm |
| ACPR at 885 kHz, lower and upper | -71.34, -71.32 dBc |
| ACPR at 1.98 MHz, lower and upper | -109.22, -109.42 dBc (the noise floor) |
| CDMA in-channel power, floor | -4.48 dBm, -158.74 dBm/Hz against -158.73 set |

The 1 dB point comes from the polynomial alone. The transconductor's modulation index reaches 1 near twice full scale, so that figure describes the polynomial and not the circuit.
