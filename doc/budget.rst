Noise and power budget
======================

The plan budgeted the noise at 80 MHz and the supply power of each block at
the typical corner. This page sets the simulated figures beside that budget,
per corner. Every figure names its run and says whether it comes from the
extracted core (both mixer_path instances extracted, every other block a
schematic) or from a schematic alone.

Runs named here:

- CI run: `.ci/run` in a clean clone of commit ed75762, which runs
  `signoff run` on every configuration. tone, gain and noise simulate the
  extracted core; startup and pump are schematics.
- Records run casc: `signoff sim signoff/records/upconverter.toml casc
  --corner tt,slow,fast --samples 0` at commit 58bcd61, the cascode gate
  block on a stand-in mixer load, schematic.
- Lo run: `signoff sim signoff/upconverter.toml lo --corner tt,slow,fast
  --samples 0` at commit 706b727, one LO chain with its segment gates and
  stand-in switch inverters at 2 GHz, schematic. signoff run does not run
  this bench, because no row of the specification uses it.

Noise at fLO + 80 MHz
---------------------

ngspice has no periodic noise analysis, so the noise bench estimates the
receive-band noise from .noise in four frozen LO states, each a quarter of the
LO period. Device channel noise is white and is weighted by the time that each
device conducts. Noise at the transconductor gates from the source and input
network is folded onto fLO + 80 MHz by the square wave's Fourier
coefficients, and the LO chains' noise at each stage's trip point becomes
edge jitter through its edge rate. The 50 ohm load's own noise is printed
apart and left out of the total. Every term is referred to the carrier
through the output network's transimpedance at its own frequency.

.. list-table:: Receive-band noise by term, dBc/Hz (CI run, extracted core, estimate from .noise)
   :header-rows: 1
   :widths: 34 16 16 16 16

   * - Term
     - Plan, 85 C
     - tt
     - slow
     - fast
   * - White device noise (white_dbc_hz)
     - -157.6
     - -161.19
     - -161.93
     - -160.26
   * - Source and input network, folded (source_dbc_hz)
     - -160
     - -160.44
     - -161.26
     - -159.44
   * - LO chains, as edge jitter (lo_chain_dbc_hz)
     - -160
     - -165.27
     - -168.85
     - -164.91
   * - Total (rx_dbc_hz), limit -148, stretch -155
     - -154.3
     - -157.08
     - -158.19
     - -156.19
   * - 50 ohm load, printed apart (load_dbc_hz)
     -
     - -169.25
     - -170.22
     - -168.09
   * - Carrier of the estimate, outputs at AC ground (carrier_dbm)
     -
     - -1.32
     - -1.80
     - -1.43

The plan's white term is its transconductors (-158.5) and cascodes (-165)
together. The fast corner is the worst, at 8.2 dB inside the limit and 1.2 dB
inside the stretch target. The source term is the largest single term at
every corner, because its noise near 80 MHz folds onto the receive offset
with the square wave's full first coefficient.

The plan put the transconductors at -158.5, the source at -160, the LO chains
at -160 and the cascodes at -165 dBc/Hz, -154.3 dBc/Hz in all at 85 C. The
white term holds the transconductors, cascodes, degeneration and switches
together, and the noise bench's breakdown (noise_terms.txt in its run
folder) lists them by device group.

.. list-table:: White device noise by device kind, dBc/Hz (CI run of edadebc, before the balun's retune, noise_terms.txt summed by kind)
   :header-rows: 1
   :widths: 40 20 20 20

   * - Devices of both mixer paths
     - tt
     - slow
     - fast
   * - rppd degeneration resistors
     - -164.69
     - -164.99
     - -164.26
   * - Transconductors (sg13_lv, L 0.3 um)
     - -165.66
     - -166.83
     - -164.25
   * - Cascodes (sg13_hv)
     - -169.53
     - -170.45
     - -168.33

No other device kind prints a white term above -200 dBc/Hz in the frozen
states. A switch sits in its pair's common source, so its noise splits
alike into both outputs and cancels in the differential current. The degeneration resistors carry as much
noise as the transconductors, because at about 140 ohm a unit they are of
the same size as 1/gm.

Supply power
------------

The tone bench reads the power of each rail over one baseband period at full
scale and 8 units. The lo bench reads one LO chain driving its segment gates
at 2 GHz, and the casc records bench reads the cascode gate block on both
rails. What is left of each rail is the mixer paths (the switch inverters on
vdd and the cascode current on vddhv) together with bias_core, vcm_ref and
seg_enable, and it is computed here, not simulated apart.

.. list-table:: Supply power by rail and block, mW
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Rail and block (run)
     - Plan, tt
     - tt
     - slow
     - fast
   * - vdd, whole circuit (tone, CI run, extracted core)
     -
     - 31.03
     - 23.20
     - 40.14
   * - vdd, four LO chains (4 x lo power_mw, lo run)
     - 20 to 25
     - 28.84
     - 22.74
     - 36.23
   * - vdd, cascode gate block (casc block_vdd_ua x vdd, records run casc)
     - about 1 (both rails)
     - 2.06
     - 1.47
     - 2.79
   * - vddhv, whole circuit (tone, CI run, extracted core)
     - 30
     - 35.99
     - 29.29
     - 41.01
   * - vddhv, cascode gate block (casc block_vddhv_ua x vddhv, records run casc)
     -
     - 0.15
     - 0.07
     - 0.27
   * - vddhv, mixer cascode current (whole rail less the cascode gate block)
     -
     - 35.84
     - 29.22
     - 40.74
   * - Both rails, whole circuit (tone supply_mw, limit 80 at tt)
     - about 66
     - 67.02
     - 52.49
     - 81.14

The output stage runs about 20 % above the plan's 30 mW on vddhv at tt,
because the revision after the first whole-circuit run raised the
transconductor current by about 25 % to hold the modulation index near 0.4.
The four LO chains take 28.8 mW at tt against 20 to 25 mW planned, and the
cascode gate block 2.2 mW against about 1 mW (casc_power in the pending
list). The whole circuit meets the specification's 80 mW at tt with 13 mW to
spare. The fast corner reads 81.1 mW, which no row limits.

bias_core, vcm_ref, seg_enable and lo_detect have no bench that reads their
power alone. lo_detect's eight leaks take about 16 uA from vdd while the LO
runs (about 2 uA each, the leak device alone at its DC operating point), and the tone bench
holds its nodes, so tone_rest, which runs it free, reads 67.05 mW at tt. The vdd rail less the LO chains and the cascode gate block leaves
0.1 mW at tt and less than nothing at slow, so the block benches' stand-in
loads differ from the whole circuit by about 1 mW, and those small blocks are
not resolved by this budget.
