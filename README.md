# CDMA PCS transmit up-converter on IHP SG13G2

This is the transmit up-converter of a CDMA PCS handset transceiver, designed at transistor level on the IHP SG13G2 kit. There is no driver amplifier and no SAW filter after it, so the mixer makes the output power itself: at least -6 dBm into 50 ohm through a Q = 8 balun, with its noise at the 80 MHz receive offset at or below -148 dBc/Hz.

## Design

Each path (I and Q) is a double-balanced switched-transconductance mixer. A unit holds two pseudo-differential pairs of degenerated sg13_lv transconductors on the baseband pins. A CMOS inverter drives each pair's common source node: low turns the pair on, high (to vdd) turns it off. That node carries the pair's sum current, which holds still under signal, so the switch costs headroom but adds no distortion. Every drain reaches the output through its own sg13_hv cascode, so no switch sits in the output current path. Pair A steers straight and pair B crossed, and the Q path drives the outputs crossed, so the output is I.LO_I - Q.LO_Q and the wanted line is the upper sideband.

Each path is split into segments of 1, 1, 2 and 4 units, each drawn as one set of devices at k times the unit width so that every segment takes its own mismatch draw. Segment 0 is on with en, and g1, g2 and g4 add the others, which gives gain steps of 6 dB over 18 dB. A disabled segment's LO gate holds its drive line low, which leaves both of its switched nodes high, and LO pins held low do the same for every segment.

The cascode gate sits above vddhv. A two-phase charge pump, clocked from all four LO pins through equal buffers, lifts vddhv to a rail vpump, and a level stack fed from vpump sets vcasc one cascode Vgs above the transconductor's drain level, which follows vcm. The pump runs only while en is high and vddhv is present. Without the LO, vpump and vcasc fall and the mixer is off anyway.

The transconductor current is set by the gate common mode. vcm_ref outputs the gate voltage of a 1/64 replica of one transconductor position, biased from a beta multiplier, and the baseband filter's common-mode loop holds its outputs there.

| Block | File | Contents |
|---|---|---|
| bias_core | circuit/bias_core.sp | beta multiplier (sg13_lv, rppd), start-up, en gating, output mirrors |
| vcm_ref | circuit/vcm_ref.sp | 1/64 replica of one transconductor position and its switch |
| casc_bias | circuit/casc_bias.sp | cascode gate above vddhv: LO-clocked charge pump to vpump, level stack from vcm, 60 pF of MIM |
| seg_enable | circuit/seg_enable.sp | en AND g1, g2, g4 in static gates |
| lo_chain | circuit/lo_chain.sp | one LO phase: input inverter, one tapered gate per segment |
| mixer_path | circuit/mixer_path.sp | the 1, 1, 2, 4 segment array of one path, with its unit subcircuit |
| upconverter | circuit/upconverter.sp | top level, input kick filter, decoupling, wire-load estimates |

### Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| bbip, bbin, bbqp, bbqn | in | vcm +- 0.1 V | I and Q baseband, full scale 0.1 V peak a pin |
| loip, loin, loqp, loqn | in | 0 to vdd | quadrature LO, 2 GHz, 50 % duty |
| outp, outn | out | vddhv +- 0.35 V | RF current into the balun primary, DC through its centre tap |
| vcm | out | about 0.55 V | common mode for the baseband filter's outputs |
| en, g1, g2, g4 | in | vdd logic | master enable and segment enables, static |
| vdd | supply | 1.08 to 1.32 V | bias, LO chains, transconductors |
| vddhv | supply | 1.35 to 1.65 V | cascode bias and the output current's return |
| gnd | ground | | |

## Benches

The benches feed the circuit as its neighbours would: baseband through 100 ohm a pin centred on vcm, LO square waves with 25 ps edges through 100 ohm, supplies through 1 ohm, and the output into bench/balun.sp, a lumped balun with Q = 8 on both windings that presents about 200 ohm at the primary. Tones are single-bin DFTs over exactly one baseband period after 10 ns of settling. The vcasc filter takes over 1.5 us to charge after the LO starts, so the whole-circuit decks start vpump near its running level with an .ic and print the change of vcasc over the record.

| Bench | File | Prints |
|---|---|---|
| tone | bench/tone.sp, post bench/tone_post.tcl | usb_dbm, image_dbc, lo_dbc, cim3_dbc, supply_mw and per rail, vcm, crest_margin, margin_gm_mv, margin_casc_mv, vpump, vcasc, dvcasc_mv, and the idle currents with the LO pins at 0 V |
| casc | bench/casc_bias.sp | vpump, vcasc and their settling after the LO starts, vcasc ripple, block supply current, the worst voltage across each sg13_lv device, vpump_max, dead_vddhv_ma (vddhv at 0 V with the LO running) |
| gain | bench/gain.tcl | the tone bench at 1, 2, 4 and 8 units: step_1_2_db, step_2_4_db, step_4_8_db, range_db |
| noise | bench/noise.tcl | rx_dbc_hz and each term, an estimate from .noise over four frozen LO states |
| startup | bench/startup.sp | start_ns, worst of fast and 1 ms ramps in either order and en toggled |
| lo | bench/lo_chain.sp | LO chain edges, delays, duty, spread across segments, power, off states |

ngspice has no periodic noise analysis, so every noise figure here is an estimate from .noise on frozen switch states. The method is in tcl/noise.tcl.

## Build and test

The project needs make, tclsh 8.6 with tcltest, ngspice with the kit's OSDI models, the kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off.

    make ci

runs the Tcl tests, builds the layout, prints signoff/pending and runs `signoff run` on every configuration in signoff/. `.ci/run` installs the apt packages and calls `make ci`. While designing, `make sim BENCH=tone CORNER=tt` runs one bench at one corner. `make layout` writes build/mixer_path.gds with Magic, and `make layout-png` redraws doc/layout.png from it with KLayout.

## Layout

![mixer_path layout](doc/layout.png)

The I-path mixer_path is drawn by layout/mixer_path.tcl, a Magic script that places the kit's generated devices and draws every wire itself. The Q path is the same cell. Each unit is split into two half units, and the sixteen halves sit in one row in the order 4 2 4 1 4 2 4 0 0 4 2 4 1 4 2 4, so that segments 1, 1, 2 and 4 all have their centroid at the middle of the row. Pair A lies below the output lines and pair B mirrors it above them. In pair B the two columns are swapped, so the devices that feed one output line face each other across it.

A half unit is a column of devices at a 10 um pitch. From the output lines outward come the cascodes, the transconductors (4 fingers of 8 um), the rppd degeneration resistors (w 2 um, so two halves make the schematic's 4 um), the switch NMOS and, in an n-well along the edge, the switch PMOS. Every source and drain keeps its Metal2 finger and runs it into the channel between two device rows, where Metal3 buses join the halves of each segment node by node. Ground rails with substrate contacts run between the rows, within 20 um of every NMOS, and a Metal4 strap over the switch row carries the tail current along the row. Shorted dummies end each row, and the ports are labelled at the left end, where Metal2 straps join the two pairs' supplies and baseband lines.

Magic writes rppd without the EXTBlock layer that the kit's rule decks need to see a resistor, so layout/extblock.tcl adds it to the GDS in the same make step.

signoff/mixer_path.toml checks the drawn cell with the kit's DRC deck, matches it with LVS, extracts its wiring capacitance and simulates the extraction in bench/segments.sp. That bench turns pair A of one segment on at a time, with the LO lines and baseband pins driven through 100 ohm, and prints each segment's DC current and its worst departure from the 1, 1, 2, 4 share. The planted fault tests/faults/layout_slot_segment.patch gives the last slot of the row to segment 2, and LVS reports segment 2 at 160 um of transconductor width against 128 um in the schematic.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS | 64 devices and 15 ports match |
| Area | 24164 um2, 178.7 um by 135.2 um |
| Wiring capacitance | 3346 fF in all |
| Segment ratio error, extracted | 0.0010 % at tt, 0.0010 % at slow, 0.0015 % at fast (limit 1 %) |
| Unit current, pair A on, extracted | 1.257 mA at tt, 0.741 mA at slow, 1.809 mA at fast |

The extracted wiring load on each port, against the estimate that circuit/upconverter.sp still carries, is below. The output lines and baseband pins carry several times the estimate, most of it coupling to the cascode sources and between the two lines of a pair, so pout and noise must be judged on the extracted core.

| Port | Wiring capacitance (fF) | Of which to gnd (fF) | Estimate (fF) |
|---|---|---|---|
| outp, outn | 284, 285 | 31, 26 | 40 each |
| vcasc | 328 | 130 | |
| bbp, bbn | 189, 187 | 50, 51 | 30 each |
| a0, a1, a2, a4 | 55, 55, 61, 52 | 4, 4, 7, 17 | 15, 15, 25, 40 |
| b0, b1, b2, b4 | 55, 55, 61, 52 | 4, 4, 7, 17 | 15, 15, 25, 40 |
| vdd | 167 | 48 | |

Wire resistance is not extracted (parasitics = "c"), and electromigration is not checked.

## Results

Schematic simulations of the whole circuit, every block on transistors with estimated wire loads, from the full sign-off run `signoff run signoff/upconverter.toml` in a clean clone of commit 0f6ef5a (verdict SIGNOFF OPEN, every failure on the pending list; 34 minutes on 8 cores, of which 14 are the planted faults). The mismatch rows are the worst of 20 fixed seeds at tt. These figures are from the schematic, because the drawn mixer_path is not yet simulated in the whole circuit, and the model is not built.

| Row | Limit | tt | slow | fast |
|---|---|---|---|---|
| Output power, usb_dbm | at least -6 dBm | -2.17 | -3.59 | -1.47 |
| Receive-band noise, rx_dbc_hz (estimate from .noise) | at most -148 dBc/Hz | -157.0 | -157.8 | -156.3 |
| Gain step 1 to 2 units | 6 +- 0.5 dB | 6.007 | 5.992 | 6.017 |
| Gain step 2 to 4 units | 6 +- 0.5 dB | 6.007 | 5.979 | 6.026 |
| Gain step 4 to 8 units | 6 +- 0.5 dB | 6.014 | 5.943 | 6.060 |
| Gain range | 18 +- 0.5 dB | 18.03 | 17.91 | 18.10 |
| Image, worst of 20 seeds | at most -28 dBc | -36.7 | | |
| LO leakage, worst of 20 seeds | at most -35 dBc | -42.5 | | |
| Counter-IM at LO - 3 fbb | at most -40 dBc | -46.9 | -38.5 (missed) | -52.7 |
| Supply power | at most 80 mW at tt | 55.7 | | |
| Bias start-up, start_ns | at most 2000 ns | 93 | 112 | 82 |

In that run counter-IM missed its limit at the slow corner, where the transconductor left saturation at the crest of the tone (margin_gm_mv -11 mV against 66 mV at tt). The cascode gate has since been raised above vddhv by the pump and level stack. The tone bench on the schematic of commit 77f9b66, run one corner at a time with `signoff sim signoff/upconverter.toml tone --corner C --samples 0` (the crossing with `--corner slow --at temp=85`), reads:

| Figure | tt | slow | slow at 85 C | fast |
|---|---|---|---|---|
| usb_dbm | -2.06 | -3.25 | -3.80 | -1.46 |
| image_dbc, no mismatch | -79.1 | -79.7 | -81.3 | -81.1 |
| lo_dbc, no mismatch | -73.0 | -73.2 | -74.7 | -75.5 |
| cim3_dbc | -48.3 | -41.5 | -47.0 | -53.2 |
| margin_gm_mv | 143 | 164 | 125 | 132 |
| margin_casc_mv | 220 | 283 | 125 | 144 |
| vcasc, V | 1.560 | 1.551 | 1.620 | 1.604 |
| vpump, V | 2.208 | 2.004 | 1.921 | 2.436 |
| dvcasc_mv | 0.84 | 0.37 | 0.00 | 1.75 |
| supply_mw | 57.9 | 39.2 | 44.0 | 82.2 |

These runs start vpump at its running level. From rest at slow the pump does not reach that level, which is an open item in signoff/pending with the rest of what is not met or not built yet.
