# CDMA PCS transmit up-converter on IHP SG13G2

This is the transmit up-converter of a CDMA PCS handset transceiver, designed at transistor level on the IHP SG13G2 kit. There is no driver amplifier and no SAW filter after it, so the mixer makes the output power itself: at least -6 dBm into 50 ohm through a Q = 8 balun, with its noise at the 80 MHz receive offset at or below -148 dBc/Hz.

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

## Results

The CI run, `.ci/run` in a clean clone of commit ed75762, gives these figures and ends with SIGNOFF PASS for both configurations. The whole-circuit benches run on the extracted core (mixer_path extracted, the other five blocks schematic): both paths simulate the project's extraction of mixer_path. The start-up and pump benches are schematics of the bias blocks. Image and LO leakage are the worst of 20 fixed mismatch seeds at tt, and noise is an estimate from .noise.

| Row | Limit | tt | slow | fast | Source |
|---|---|---|---|---|---|
| Output power at 8 units, full scale (dBm) | at least -6 | -1.33 | -1.87 | -1.40 | extracted core, CI run |
| Noise at LO + 80 MHz (dBc/Hz, estimate) | at most -148 (stretch -155) | -157.1 | -158.2 | -156.2 | extracted core, CI run |
| Gain step 1 to 2 units (dB) | 6 +- 0.5 | 6.032 | 6.048 | 6.029 | extracted core, CI run |
| Gain step 2 to 4 units (dB) | 6 +- 0.5 | 6.051 | 6.028 | 6.063 | extracted core, CI run |
| Gain step 4 to 8 units (dB) | 6 +- 0.5 | 6.095 | 6.004 | 6.163 | extracted core, CI run |
| Gain range 1 to 8 units (dB) | 18 +- 0.5 | 18.18 | 18.08 | 18.26 | extracted core, CI run |
| Image, worst of 20 seeds (dBc) | at most -28 (stretch -35) | -35.5 | | | extracted core, CI run |
| LO leakage, worst of 20 seeds (dBc) | at most -35 | -40.0 | | | extracted core, CI run |
| Counter-IM at LO - 3 fbb (dBc) | at most -40 | -52.4 | -50.7 | -52.3 | extracted core, CI run |
| Supply power (mW) | at most 80 at tt | 67.0 | 52.5 | 81.1 | extracted core, CI run |
| Bias start-up (ns) | at most 2000 | 65 | 70 | 67 | schematic, CI run |
| Cascode-gate pump start from rest (ns) | at most 2000 | 224 | 534 | 148 | schematic, CI run |
| Model against the transistors, worst setting (dB) | at most 0.5 | 0.090 | 0.129 | 0.060 | model from block runs against the extracted core, CI run |

The datasheet, doc/datasheet.md, holds every row of the specification at each corner with its margin and source, the plots, the gain settings and the real-number model, and doc/budget.rst sets the noise terms and each block's power beside the plan's budget.

## Design

Each path (I and Q) is a double-balanced switched-transconductance mixer. A unit holds two pseudo-differential pairs of degenerated sg13_lv transconductors on the baseband pins. A CMOS inverter drives each pair's common source node: low turns the pair on, high (to vdd) turns it off. That node carries the pair's sum current, which holds still under signal, so the switch costs headroom but adds no distortion. Every drain reaches the output through its own sg13_hv cascode, so no switch sits in the output current path. Pair A steers straight and pair B crossed, and the Q path drives the outputs crossed, so the output is I.LO_I - Q.LO_Q and the wanted line is the upper sideband.

Each path is split into segments of 1, 1, 2 and 4 units, each drawn as one set of devices at k times the unit width so that every segment takes its own mismatch draw. Segment 0 is on with en, and g1, g2 and g4 add the others, which gives gain steps of 6 dB over 18 dB. A disabled segment's LO gate holds its drive line low, which leaves both of its switched nodes high, and LO pins held low do the same for every segment.

A pair conducts while its LO pin is high, so an LO stopped with both pins of a phase high would turn both pairs of every unit on, about twice the running current from vddhv. lo_detect therefore watches each LO pin through a small inverter and passes en to seg_enable only while every pin toggles. Each pin has a node for each level, lifted by a charger while the pin sits at that level and drained by a leak of about 2 uA (1.8 to 2.1 uA at 0.6 V over tt, slow and fast, the leak device alone at its DC operating point), and all eight must stay high. A pin held at any level takes en from the segments 5.7 to 17.8 ns after the stop over tt, slow, fast and two crossings, and 90 to 100 ns after the stop the IP draws 0.003 to 0.064 mA from vddhv and at most 2 % of its running current from either rail (records bench lo_stopped, extracted core, commit 9dd0ac6). The pump and vcasc are left alone, so a restarted LO needs only its first edges (under 2 ns in the review's sketch of the detector) and the feed's recovery of the cascodes' charge, or after a stop of more than about a microsecond a pump start from rest.

The transconductor current is set by the gate common mode. vcm_ref outputs the gate voltage of a 1/64 replica of one transconductor position, and the baseband filter's common-mode loop holds its outputs there. The replica's current must follow the transconductor's signal current, v / (R + 1/gm) with R of rppd, or the modulation index moves with the corner and counter-IM with its square. A beta multiplier's 1/(mu R^2) does not: it gave a DC index of 0.53 at tt and 0.70 at slow. bias_core therefore feeds the replica from a near-threshold Vgs over rppd (two stacked diodes in moderate inversion and a follower), which falls with temperature and rises at the slow process as R + 1/gm does. The beta multiplier only feeds that stack and starts the core. Bench bias reads a DC index of 0.40 to 0.45 over every corner and crossing, at 6.85 mA a transconductor position at tt.

The cascode gate sits above vddhv, because at the slow corner a cascode gate at vddhv leaves the transconductor in triode at the crest of the tone. Two cross-coupled doublers, clocked from all four LO pins through equal buffers, lift vddhv to a rail vpump. Their switches are sg13_lv devices, so every terminal of a switch stays within the clock's lift of about 0.85 vdd of the others. A flying node falls below vddhv for a moment after it delivers its charge, so each charging NMOS sits in its own isolated p-well, held by two small selectors at the lower of its node and vddhv, and the transfer PMOS share one n-well held at the highest flying node, which a node of the other doubler keeps at its top while one doubler's nodes cross. A level stack fed from vpump sets vcasc one cascode Vgs above the transconductor's drain level, which follows vcm, and a feed that compares a copy of the stack current with its reference gives up to 20 times the stack current while vcasc is low.

When the pump is not pumping, an sg13_hv PMOS (xprep) holds vpump at vddhv, so the LV switches see only the clock's lift when the LO starts. A detector lets it go, and turns the feed on, only once vpump stands 0.16 to 0.26 V above vddhv, so with en high and the LO stopped neither the feed nor the stack can draw vpump below vddhv. The pump runs only while en is high and vddhv is present. While it is stopped, xprep returns vpump's charge into vddhv and a 250 um clamp grounds vcasc, so a pumped gate never feeds the off transconductors' current into an unpowered vddhv rail, and a restart finds every node at rest. From rest, vcasc settles within 10 mV 224, 534 and 148 ns after the LO starts at tt, slow and fast (pump bench, schematic, commit 58bcd61), and the specification's pump_startup row holds it to 2000 ns at every corner.

| Block | File | Contents |
|---|---|---|
| bias_core | circuit/bias_core.sp | beta multiplier (sg13_lv, rppd), start-up, en gating, threshold-referenced transconductor bias, output mirrors |
| vcm_ref | circuit/vcm_ref.sp | 1/64 replica of one transconductor position and its switch |
| casc_bias | circuit/casc_bias.sp | cascode gate above vddhv: LO-clocked charge pump to vpump with its switches in their own wells, rest switch and its detector, clamp, level stack from vcm with its feed, 45 pF of MIM |
| lo_detect | circuit/lo_detect.sp | LO activity detector: en to the segments only while every LO pin toggles |
| seg_enable | circuit/seg_enable.sp | en AND g1, g2, g4 in static gates |
| lo_chain | circuit/lo_chain.sp | one LO phase: input inverter, one tapered gate per segment |
| mixer_path | circuit/mixer_path.sp, layout/mixer_path.tcl | the 1, 1, 2, 4 segment array of one path, with its unit subcircuit; drawn |
| upconverter | circuit/upconverter.sp | top level, input kick filter, decoupling, wire-load estimates between blocks |

### Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| bbip, bbin, bbqp, bbqn | in | vcm +- 0.1 V | I and Q baseband, full scale 0.1 V peak a pin |
| loip, loin, loqp, loqn | in | 0 to vdd | quadrature LO, 2 GHz, 50 % duty |
| outp, outn | out | vddhv, with the wanted line's planned swing of 0.35 V peak a pin; the common mode dips at the baseband's crests, so each pin goes further below vddhv than that | RF current into the balun primary, DC through its centre tap |
| vcm | out | 0.50 to 0.75 V | common mode for the baseband filter's outputs, 0.62 V at tt |
| en, g1, g2, g4 | in | vdd logic | master enable and segment enables, static |
| vdd | supply | 1.08 to 1.32 V | bias, LO chains, pump clocks, transconductors |
| vddhv | supply | 1.35 to 1.65 V | cascode bias and the output current's return |
| gnd | ground | | |

## Benches

The benches feed the circuit as its neighbours would: baseband through 100 ohm a pin centred on vcm, LO square waves with 25 ps edges through 100 ohm, supplies through 1 ohm, and the output into bench/balun.sp, a lumped balun with Q = 8 on both windings that presents about 200 ohm at the primary. Its primary tuning (0.17 pF) makes the primary resonate at fLO + fbb with the extracted core attached: the gain bench prints that resonance at each setting from its block runs, 2031 MHz at 8 units at tt (1973 and 2094 MHz at slow and fast, where the kit's MIM capacitors move with the passives' corner). Tones are single-bin DFTs over exactly one baseband period after 20 ns of settling. The pump takes up to about 530 ns to settle from rest, so the whole-circuit decks start vpump near its running level (vddhv + 0.8 vdd) with an .ic and the LO pins in the state that a running LO has at t = 0, hold the LO detector's eight nodes at vdd as a running LO keeps them, and the tone bench prints the change of vcasc over its record. The records benches tone_rest and lo_stopped run the pump and the detector free.

The tone bench reads the transconductor's margins and current through shadow devices: copies of segment 4's pair A transconductors and cascode in the bench, whose terminals follow the real nets through VCVS copies. They need net voltages only, which the extracted path keeps, because mixer_path names pair A's drain and degeneration nets of each segment itself.

| Bench | File | Prints |
|---|---|---|
| tone | bench/tone.sp, post bench/tone_post.tcl | usb_dbm, image_dbc, lo_dbc, cim3_dbc, supply_mw and per rail, vcm, crest_margin, margin_gm_mv, margin_casc_mv, index_peak, stress_gm_v, vpump, vcasc, dvcasc_mv, and the idle currents with the LO pins at 0 V |
| gain | bench/gain.tcl | the tone at 1, 2, 4 and 8 units over half a baseband period, with the wanted line fitted among its neighbours: step_1_2_db, step_2_4_db, step_4_8_db, range_db; then the model's parameters from block runs at the same corner, the model's output at each setting and model_error_db, the worst difference from the transistors; the IP's output conductance and capacitance at each setting and the primary's resonance with it |
| model | bench/model.tcl | the gain bench's block runs and the model alone, without the tones: the model's output at each setting and its steps. No row uses it, so signoff run leaves it out; `make model-steps` runs it at tt and holds the model's three steps and its range to the specification's bounds, the test that the planted fault segment2_one_unit fails |
| noise | bench/noise.tcl | rx_dbc_hz and each term, an estimate from .noise over four frozen LO states with vpump held at the carrier run's mean |
| bias | bench/bias.sp | vcm, the bias current of one position and the DC modulation index at full scale, one frozen LO state |
| startup | bench/startup.sp | start_ns of the bias core, worst of fast and 1 ms ramps in either order and en toggled, with the LO stopped, and the worst forward bias of the pump's junctions in each case |
| pump | bench/pump.sp | pump_ns, the settling of vcasc within 10 mV after the LO starts from rest with the bias settled, over 700 ns of LO; 1e6 ns when vcasc still moves at the end, vpump is not 0.5 V above vddhv or the feed has less than 0.3 V under vpump; the forward bias of every junction of the pump, over the run and after the first LO period |
| lo | bench/lo_chain.sp | LO chain edges, delays, duty, spread across segments, power, off states |
| segments | bench/segments.sp | mixer_path alone: each segment's DC current against its 1, 1, 2, 4 share |
| sequence (records) | bench/sequence.sp | en toggled with the LO running, and vddhv at 0 V with vdd and the LO up |
| casc (records) | bench/casc_bias.sp | the cascode gate block on a stand-in mixer load: vpump and vcasc settling, ripple, power, the worst voltage across each sg13_lv device, the pump's junctions, the dead-rail current |
| casc_restart (records) | bench/casc_restart.sp | en low for 200 ns while the LO runs, back high in either half of the LO period: vpump and vcasc at the restart, standby current, the worst voltage across each sg13_lv device, the pump's junctions |
| casc_collapse (records) | bench/casc_collapse.sp | vddhv to 0 V in 10 ns with en high, the LO running and the pump settled: when stop rises, vcasc and the rail's current 100 ns later, the pump's junctions |
| casc_loop (records) | bench/casc_loop.sp | the cascode gate feed loop: vcasc under a 10 uA load step once the pump has settled, its dip past the held level and its overshoot after the release |
| lo_stopped (records) | bench/lo_stopped.tcl | the whole circuit at 8 units with en high, its LO run for 40 ns and then held low, high, frozen where a running LO stands, with the I pins both high or with the Q pins both low: the current from vdd and vddhv over the last 10 ns of LO and 1 us after the stop, vcasc and vpump then, and the worst ratio of a stopped current to the running one |
| tone_rest (records) | bench/tone_rest.tcl | the tone bench from rest, without its .ic on vpump, over 24 baseband periods: the tone figures of the last period and the time from which each stays within 0.05 dB (power), 0.5 dB (dBc figures) or 1 % (supply) of it |

ngspice has no periodic noise analysis, so every noise figure here is an estimate from .noise on frozen switch states. The method is in tcl/noise.tcl.

## Model

model/upconverter.sv is a real-number SystemVerilog model of the IP around the LO, built with Verilator (`make model`) together with its self-checking testbench, model/upconverter_tb.sv. Each path's transconductor compresses its own baseband, the active segments' transconductance and the switching wave's fundamental give the output current, the Q path enters with its gain ratio and quadrature error, the LO leakage adds, and the output network's transimpedance of the active setting gives the load voltage, with the noise floor as white noise. model/README.md gives its equations, ports and parameter file.

The gain bench writes the parameters at each corner from block runs of the same netlists (tcl/blocks.tcl, tcl/params.tcl): frozen LO states for each segment's transconductance, the large-signal curve and the noise floor, the LO running with DC on the baseband for the switching wave, the quadrature and the leakage, and the output network from two runs of its own: the balun alone, loaded by 50 ohm (AC, both windings), and the IP's output admittance at each setting from a run with the LO running, the baseband at its DC operating point and the outputs driven around vddhv at fLO + fbb with the setting's planned swing (+-0.35 V a pin at 8 units), without the balun. The transimpedance of each setting is then z21 / (1 + z11 y). No run of the IP into the balun, the transistor result that the model is compared with, gives a parameter. It then runs the model and prints its output power at each setting beside the transistors'. Records too long for CI use the model: `make linearity` (output power and counter-IM against baseband amplitude to 3 dB past full scale, the 1 dB compression point, and the tone bench's point at tt beside it) and `make spectrum` (a band-limited CDMA baseband through the model, its spectrum and the adjacent-channel ratios), both with the parameters of a whole sign-off run's gain bench at tt.

## Build and test

The project needs make, tclsh 8.6 with tcltest, ngspice with the kit's OSDI models, Magic, Netgen and KLayout (with the klayout Python module for the layout picture), Verilator for the model, the kit under PDK_ROOT, and `signoff`, the sign-off command installed on the machine. gnuplot (Debian package gnuplot-nox) draws the datasheet's plots and is not needed by CI. `signoff` is the project's sign-off: only a run whose last line reads SIGNOFF PASS is signed off.

    make

draws and extracts mixer_path and runs the main job, the whole circuit's tone at the typical corner on the extracted core, and prints its figures.

    make ci

is the test command that `.ci/run` calls after installing its apt packages. It builds the model, runs the Tcl tests (the model's known-answer tests among them), draws and extracts the layout, prints the cascodes' coupling from each output line to each pair source (`make coupling`, which fails above 5 fF a unit), prints signoff/pending and runs `signoff run` on every configuration in signoff/. `make sim BENCH=tone CORNER=slow` runs one bench at one corner, and `make records` runs what is too long for CI (every block's shortest bench and the whole circuit at the crossed corners, the supply and enable sequences, the cascode gate block, loop, restart and vddhv collapse benches, the LO stopped in each state and the tone from rest). `make layout-png` redraws doc/layout.png. `make model-steps` runs the model bench at tt and holds its steps and range to the specification's bounds, read from signoff/upconverter.limits.toml. `make sim` builds the layout, the extraction and the model first. After a whole sign-off run, `make linearity` and `make spectrum` run the model's records with that run's parameters, and `make plots` draws doc/spectrum.png, doc/gain.png, doc/linearity.png and doc/noise.png from the run (RUN, by default build/signoff/upconverter) and the linearity record, through tcl/plots.tcl and the gnuplot scripts in doc/plots. The PNGs are generated files, and each plot names the bench, corner and core it came from.

make extract runs Magic's extraction through `signoff extract` and then tcl/merge_netlist.tcl, which merges each device's fingers back into one multi-finger device (keeping Magic's junction areas on its drain and source) and removes the nets that only capacitors reach by the exact star-mesh transform. The whole-circuit benches simulate that netlist in both paths. It carries 2393 of the 2436 fF that Magic finds, and a tone run on it takes about as long as on the schematic, where Magic's own netlist took over three times as long.

## Layout

![mixer_path layout](doc/layout.png)

The I-path mixer_path is drawn by layout/mixer_path.tcl, a Magic script that places the kit's generated devices and draws every wire itself. The Q path is the same cell. Each unit is split into two half units, and the sixteen halves sit in one row in the order 4 4 2 4 4 2 1 0 0 1 2 4 4 2 4 4, so that segments 1, 1, 2 and 4 all have their centroid at the middle of the row. The unit segments sit in the middle, so that their buses stay short. Pair A lies below the output lines and pair B mirrors it above them. In pair B the two columns are swapped, so the devices that feed one output line face each other across it.

A half unit is a column of devices at a 10 um pitch. From the output lines outward come the cascodes, the transconductors (4 fingers of 8 um), the rppd degeneration resistors (w 2 um, so two halves make the schematic's 4 um), the switch NMOS and, in an n-well along the edge, the switch PMOS. Every source and drain of the transconductors and switches keeps its Metal2 finger and runs it into the channel between two device rows, where Metal3 buses join the halves of each segment node by node. Each bus spans only its own segment's slots, and the drive lines run on to the ports at the left end. With every bus across the whole row, a unit segment carried 40 to 70 % more capacitance a unit on its switched, degeneration and drain nets than segment 4; now they agree within about 20 %. Ground rails with substrate contacts run between the rows, within 20 um of every NMOS, and a Metal4 strap over the switch row carries the tail current along the row. Shorted dummies end each row, and the ports are labelled at the left end, where Metal2 straps join the two pairs' supplies and baseband lines.

The cascodes are drawn differently, because their drain and source metal side by side coupled each output line to a pair source, and that charge, stored while a pair is off and returned when it switches on, made the output a unit grow with the number of units (10 fF a unit gave a gain range of 19.1 dB). Their drain vias cover only the 30 % of each finger at the output end and their source vias the 30 % at the far end, and the contacts cover the middle 45 % of each finger, which leaves 2.5 fF a unit of Metal1 side by side. `make coupling` prints that figure from Magic's extraction for every output line and pair source, and fails above 5 fF a unit.

Magic writes rppd without the EXTBlock layer that the kit's rule decks need to see a resistor, so layout/extblock.tcl adds it to the GDS in the same make step.

signoff/mixer_path.toml checks the drawn cell with the kit's DRC deck, matches it with LVS, extracts its wiring capacitance and simulates the extraction in bench/segments.sp. That bench turns pair A of one segment on at a time, with the LO lines and baseband pins driven through 100 ohm, and prints each segment's DC current and its worst departure from the 1, 1, 2, 4 share (its 1 % bound is the project's own, about 0.09 dB of gain step). The planted fault tests/faults/layout_slot_segment.patch gives the last slot of the row to segment 2, and LVS reports the widths of segments 2 and 4 against the schematic.

| Check | Result |
|---|---|
| DRC, kit's KLayout deck | no violation (density and antenna rules not run) |
| LVS | 64 devices and 15 ports match |
| Area | 24164 um2, 178.7 um by 135.2 um |
| Wiring capacitance | 2436 fF in all |
| Segment ratio error, extracted | 0.0009 to 0.0015 % over tt, slow and fast (the project's bound 1 %, CI run of ed75762) |
| Planted fault layout_slot_segment | caught by LVS: segment 2 drawn at 160 um of transconductor width against 128 um |

The extracted wiring load on each port is below. The output lines and baseband pins carry several times what the schematic estimated, most of it coupling to vcasc and the cascode sources and between the two lines of a pair, which is why pout and noise are judged on the extracted core. The estimates in circuit/upconverter.sp now stand only for the routes between blocks.

| Port | Wiring capacitance (fF) | Of which to gnd (fF) |
|---|---|---|
| outp, outn | 145, 145 | 25, 24 |
| vcasc | 289 | 130 |
| bbp, bbn | 189, 187 | 50, 51 |
| a0, a1, a2, a4 | 34, 36, 50, 50 | 4, 4, 7, 17 |
| b0, b1, b2, b4 | 34, 36, 50, 50 | 4, 4, 7, 17 |
| vdd | 167 | 48 |

These are from Magic's extraction of the committed script (`make extract`), 2436 fF in all. Wire resistance is not extracted (parasitics = "c"), and electromigration is not checked.

## Runs and open items

The gain steps hold on the extracted core: with the cascodes' drain and source metal kept apart, the steps read 6.00 to 6.16 dB and the range 18.08 to 18.26 dB over tt, slow and fast (CI run of ed75762), inside the design's own 6 +- 0.25 dB and 18 +- 0.3 dB. On the schematic the same gain bench reads steps of 5.99 to 6.14 dB and a range of 18.15, 18.00 and 18.23 dB at tt, slow and fast, with -1.66, -1.78 and -2.09 dBm at 8 units (`signoff sim signoff/upconverter.toml gain --corner tt,slow,fast --samples 0 --schematic` at commit ed75762), where the balun, tuned for the extracted core, resonates about 110 MHz higher (2142 MHz at 8 units at tt). The balun's primary now resonates at fLO + fbb with the extracted core attached (2031 MHz at 8 units at tt, 1969 MHz before the retune), so the output reads -1.33, -1.87 and -1.40 dBm at tt, slow and fast, 4.1 dB above the limit at slow. doc/failures.rst ("Gain steps on the extracted path", "Balun tuned for the planned output capacitance") records the drawings and the tuning tried.

The model takes its output network from the balun alone and from the IP's output admittance at each setting, so no run of the IP into the balun feeds it, and it agrees with the transistors within 0.090, 0.129 and 0.060 dB at tt, slow and fast. The planted fault segment2_one_unit now acts through the schematic and the layout's slot list, and `make model-steps` catches it (faults check of the CI run).

Other figures of the CI run, per corner (tt, slow, fast), tone bench on the extracted core: margin_gm_mv 114, 127, 122, margin_casc_mv 192, 89, 271, peak modulation index 0.47, 0.46, 0.45, vcasc 1.622, 1.709, 1.569 V, dvcasc_mv 0.05, 0.48, 0.45, the transconductor's worst terminal-to-terminal voltage 1.211, 1.111, 1.320 V, vcm 0.621, 0.718, 0.537 V. signoff run does not run the lo, bias, model and idle benches, because no row uses them, so their figures come from `signoff sim` or `make records`.

Every device was rated by the kit's own safe operating area: the tone, pump and vddhv collapse decks at fast with .param SWSOA=1 (commit 58bcd61), with each flagged device's terminal voltages read at the saved time points, because the kit also flags Newton iterates. No sg13_lv device sees more than 1.41 V between two terminals (the pump clock gates' edges; the kit's limit is 1.6 V) and no sg13_hv device more than 2.52 V on its gate or channel (3.0 V). The hv model card's 1.6 V from drain or source to bulk is passed by the output cascodes' drains (1.97 V) and the pump's hv devices on vpump (2.52 V); the SG13G2 process specification (sections HV-NMOS and HV-PMOS) gives those junctions at least 12 V of breakdown. lo_detect came later and was not run with SWSOA=1; its devices are sg13_lv with their gates at most at vdd, and its input inverters see the LO pins as the pump clock's do. The records benches of the pump (`make records`) are listed in doc/design_review.rst with their figures: the restart with vcasc under 1 mV at every corner, the 10 ns vddhv collapse with vcasc under 5 uV and the rail at leakage 100 ns later, the feed loop's step response, the LO stopped in each state and the tone from rest.

What stays open is the project's own rows in signoff/pending, which no check of signoff judges: the cascode gate block's power (2.2 mW at tt against about 1 mW planned) and ripple, the forward bias of the pump's switches on the first edge after a start (0.55 to 0.73 V against the 0.3 V that the design keeps, under 0.25 V after the first LO period) and on supply ramps and a vddhv collapse, and the cascode margin and LV stress at two crossings (16.8 and -23.3 mV of margin, 1.330 V, tone runs at commit 0bee04d). The pump and start-up benches now print the current through the pump's junctions, forward and reverse: at most 1.8 uA and 0.11 fC after a start from rest (pump bench, fast), and up to 213 uA and 0.91 pC in a 10 ns supply ramp case (start-up bench, slow and fast), CI run of ed75762. Returning the charging switches' p-well ties from vddhv to ground lowered the ramp case to 0.43 and 0.36 V at tt and fast on a copy, but lost the start-up deck's time step at slow, and is recorded in doc/failures.rst, not built.

The CI run, `.ci/run` with an empty HOME in a clean clone of commit ed75762 with ../shared beside it, exited 0 in 25.2 minutes on an 8-core AMD EPYC machine. It ran the Tcl tests (246 passed), built the model and the layout, printed the coupling (2.52 fF a unit at worst) and signoff/pending, and ended with SIGNOFF PASS for signoff/mixer_path.toml and for signoff/upconverter.toml, whose spec check took 16.2 minutes and its four planted faults 8.3 minutes. A second clean-clone run of commit 459b2c9, which only merges the command benches' environment checks, adds a guard to the junction-current prints and corrects comments and documents, wrote the same values.csv line for line, passed the same way and took 28.4 minutes on the same machine. The specification aims at 30 minutes; doc/failures.rst ("CI longer than its aim") records the changes that brought it down from 65.7 minutes.
