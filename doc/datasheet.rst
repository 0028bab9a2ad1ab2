sadmpd datasheet
================

sadmpd is a monitor-photodiode transimpedance channel for SG13G2 optical-link
transceivers. The photodiode's cathode sits on pd, and its current leaves the channel
through a 20 kOhm rppd feedback resistor with a 4.9 pF cap_cmim across it, so out rests at
the 1.2 V reference with no light and rises by 20 mV per microampere, to 2.2 V at 50 uA.
With the gain pin high a 200 kOhm network with 1.5 pF takes its place, and the same swing
reads 0.05 to 5 uA. Switches inside the feedback block select the range: a force switch
joins the output stage to the chosen network and a sense switch joins that network's top
node to out, so no switch carries the photocurrent and none lies in the transimpedance.
The amplifier is a symmetric cascode OTA with a PMOS input pair followed by a class-A PMOS
output stage. Its Miller capacitor returns through the OTA's NMOS cascode, so ripple on avdd
stays off out above the loop's bandwidth too. Its input offset, 1.46 to 1.68 mV sigma over
the five corners (40 seeds a corner, extracted, run of cdd53b3; Electrical characteristics),
is cancelled by a 6-bit sign-magnitude current DAC in the OTA's mirrors, set once by a
production trim to 250 uV or less. The channel runs from a 3.0 to 3.6 V supply over
-40 to 105 C, and its enable, gain and trim pins are 1.2 V logic, and a trim register
written through a three-wire serial port can hold the range and the code in their place.
Every analog block is drawn, and the figures below come from their extracted layouts; the
wiring between the blocks is still an estimate until the channel is drawn as one cell.
Sign-off state (.ci/run on a clean clone of ff6f57f): ``signoff run signoff/sadmpd.toml``
ends SIGNOFF OPEN, with every row of the specification met and one listed miss, the
Miller capacitor at a third of its size, which the phase margin no longer catches and the
model's unity-gain row does; each drawn block's own configuration ends SIGNOFF PASS. The
channel drawn as one cell and the macro drawn are not built yet (signoff/pending).

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 18 58

   * - Pin
     - Direction
     - Level
     - Function
   * - avdd, avss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - dvdd
     - supply
     - 1.08 to 1.32 V
     - logic supply of the pin receivers
   * - ibias
     - in
     - 10 uA
     - bias current into the pin, which sits about 2.1 V above avss
   * - ref
     - in
     - 1.2 V
     - reference, from a source of up to 10 kOhm
   * - pd
     - in
     - about 1.2 V
     - photodiode cathode, 0 to 50 uA out of the pin; held at 0.4 V or more by the input
       clamp while the high range is clipped (rangestep bench, extracted, run of cdd53b3)
   * - out
     - out
     - 1.2 to 2.2 V
     - ref + Rf x Iph (20 or 200 kOhm), into a 2 pF ADC input
   * - en
     - in
     - dvdd logic
     - high runs the channel, low powers it down with out at avss
   * - gain
     - in
     - dvdd logic
     - range: low 20 kOhm (0.5 to 50 uA), high 200 kOhm (0.05 to 5 uA)
   * - trim5
     - in
     - dvdd logic
     - sign of the trim code: high lowers out
   * - trim[4:0]
     - in
     - dvdd logic
     - magnitude of the trim code, about 436 uV a step at the input
   * - rstb
     - in
     - dvdd logic
     - trim register reset, asynchronous, active low; low while dvdd rises
   * - csb
     - in
     - dvdd logic
     - frame select, active low; the register takes the word at its rising edge
   * - sclk
     - in
     - dvdd logic
     - serial clock up to 20 MHz, only inside frames; sdi sampled at its rising edge
   * - sdi
     - in
     - dvdd logic
     - serial data, MSB first
   * - sdo
     - out
     - dvdd logic
     - the word from before the frame, MSB first, a bit each sclk falling edge; low
       while csb is high

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Range
     - Note
   * - avdd
     - 3.0 to 3.6 V
     - 3.3 V typical
   * - dvdd
     - 1.08 to 1.32 V
     - either supply may come up first
   * - Temperature
     - -40 to 105 C
     - trim at 27 C
   * - Photocurrent
     - 0.5 to 50 uA, or 0.05 to 5 uA
     - out of pd, low or high range
   * - Photocurrent beyond the high range
     - up to 50 uA
     - out clips at the rail and the input clamp holds pd at 0.4 V or more (rangestep bench,
       extracted, run of cdd53b3); with en low the photodiode's own junction takes the current
   * - Ripple on avdd
     - 10 kHz to 2 MHz
     - rejected by 81 dB or more at 10 kHz and 28 dB or more at 1 and 2 MHz, both ranges
       (psrr bench, extracted, run of cdd53b3)
   * - Photodiode capacitance on pd
     - 10 pF
     - the loop is designed with 11 pF at pd in all
   * - Load on out
     - 2 pF
     - ADC input
   * - ibias
     - 10 uA
     - from a PMOS mirror on avdd, as the chip's bias block gives it

Electrical characteristics
--------------------------

Each figure is the least, typical (tt) and largest value over the five corners (tt at
3.3 V and 27 C, ss and ff at 3.0 and 3.6 V, -40 and 105 C) and, where the row has them,
over both photocurrents. Three views are given:

- Schematic: every block from its SPICE netlist, ``make schematic-rows``
  (doc/records/schematic_rows.csv, commit cdd53b3). One trim seed stopped there (tt
  sample 7, timestep too small during the supply ramp), so its trim rows give 59 seeds.
- Extracted: all six analog blocks from the netlists that signoff extracts from their
  layouts, with the wiring between blocks still estimated. ``signoff run
  signoff/sadmpd.toml`` on the tree of cdd53b3, the command that CI runs, where the
  start-up and serial rows run the macro with the register (README, section Results).
- Model: the Verilog-A model fitted to the extracted blocks at each corner in the same
  run (model and model_loop benches), and the 500-seed trim record of ``make yield``
  (doc/records/yield_summary.csv, on dbe9e1c, before the compensation and the input clamp
  changed).

Mismatch rows use fixed seeds: 40 a corner for the offset, 20 at 27 C on tt, ss and ff
for the trim. A dash means that the view does not give the figure.

.. list-table::
   :header-rows: 1
   :widths: 24 12 21 21 22

   * - Parameter
     - Limit
     - Schematic min / typ / max
     - Extracted min / typ / max
     - Model min / typ / max
   * - Transimpedance
     - 17.5 to 22.5 kOhm (19.8 to 20.2 at tt)
     - 17.85 / 20.000 / 22.32 kOhm
     - 17.85 / 20.000 / 22.32 kOhm
     - same feedback network
   * - Transfer INL, 0.5 to 50 uA
     - 0.05% max
     - 0.000059 / 0.000060 / 0.000094%
     - 0.000059 / 0.000060 / 0.000094%
     - \-
   * - Closed-loop -3 dB bandwidth
     - 1 MHz min
     - 1.49 / 1.89 / 2.42 MHz
     - 1.48 / 1.87 / 2.39 MHz
     - 1.45 / 1.82 / 2.32 MHz
   * - Loop phase margin
     - 55 deg min
     - 68.6 / 74.0 / 78.5 deg
     - 69.4 / 74.8 / 79.3 deg
     - 71.9 / 77.5 / 82.4 deg (0.5 uA)
   * - Loop gain margin
     - 10 dB min (project)
     - 18.3 / 18.4 / 20.8 dB
     - 17.8 / 18.0 / 20.3 dB
     - \-
   * - Model bandwidth against transistors
     - 15% max
     - \-
     - \-
     - 1.73 / 2.07 / 2.78%
   * - Untrimmed offset sigma
     - 2.5 mV max
     - 1.37 / 1.48 / 1.59 mV
     - 1.46 / 1.58 / 1.68 mV
     - drawn from the extracted 27 C readings
   * - Trim range each way
     - 10 mV min
     - 11.22 / 13.52 / 16.50 mV
     - 11.22 / 13.51 / 16.50 mV
     - 13.48 / 13.52 / 13.55 mV (27 C, tt, ss, ff)
   * - Offset after trim at 27 C
     - 250 uV max
     - 0.2 / 110.2 (mean of 19, tt) / 209.0 uV, 59 of 60 seeds
     - 1.0 / 92.7 (mean, tt) / 217.7 uV
     - 500 of 500 copies a corner, worst 248.9 uV (tt)
   * - Supply current at zero photocurrent, tt
     - 250 uA max
     - 187.8 uA
     - 186.8 uA
     - \-
   * - Start-up to 2 mV of final
     - 20 us max
     - 1.99 / 2.36 / 3.01 us (macro)
     - 1.97 / 2.31 / 3.02 us (macro)
     - \-
   * - Power-down current (en low, 50 uA light)
     - 1 uA max
     - 0.016 / 0.032 / 0.060 uA
     - 0.017 / 0.033 / 0.059 uA
     - \-
   * - Offset drift after a 27 C trim, tt, 20 seeds (stretch)
     - 1 mV max
     - 0.05 / 0.24 (mean, tt) / 0.55 mV
     - 0.03 / 0.23 (mean) / 0.68 mV
     - \-
   * - Settling of a 5 to 50 uA step to 0.1% (stretch)
     - 2 us max
     - 0.50 / 0.64 / 0.81 us
     - 0.50 / 0.64 / 0.81 us
     - \-
   * - Force switch resistance at 50 uA
     - 300 Ohm max
     - 62 / 113 / 160 Ohm
     - 62 / 113 / 160 Ohm
     - \-
   * - High range: transimpedance
     - 175 to 225 kOhm (198 to 202 at tt)
     - 178.5 / 200.0 / 223.2 kOhm
     - 178.5 / 200.0 / 223.2 kOhm
     - same feedback network
   * - High range: transfer INL, 0.05 to 5 uA
     - 0.05% max
     - 0.000036 / 0.000039 / 0.000106%
     - 0.000036 / 0.000039 / 0.00011%
     - \-
   * - High range: closed-loop -3 dB bandwidth
     - 0.3 MHz min
     - 0.56 / 0.70 / 0.88 MHz
     - 0.55 / 0.68 / 0.86 MHz
     - 0.55 / 0.68 / 0.85 MHz
   * - High range: loop phase margin
     - 55 deg min
     - 63.3 / 70.0 / 75.3 deg
     - 64.3 / 70.8 / 76.0 deg
     - \-
   * - High range: loop gain margin
     - 10 dB min (project)
     - 28.5 / 28.8 / 30.2 dB
     - 27.9 / 28.3 / 29.6 dB
     - \-
   * - High range: model bandwidth against transistors
     - 15% max
     - \-
     - \-
     - 0.36 / 0.80 / 1.02%
   * - High range: offset with the low range's trimmed code, 27 C
     - 250 uV max
     - 5.0 / 112.2 (mean of 19, tt) / 213.7 uV, 59 of 60 seeds
     - 0.4 / 94.9 (mean, tt) / 227.5 uV
     - \-
   * - High range: power-down current (en low, 50 uA light)
     - 1 uA max
     - 0.016 / 0.032 / 0.060 uA
     - 0.017 / 0.033 / 0.059 uA
     - \-
   * - Range change at 4 uA, low to high, to 0.1%
     - 10 us max
     - 1.37 / 1.72 / 2.19 us
     - 1.40 / 1.75 / 2.19 us
     - \-
   * - Range change at 4 uA, high to low, to 0.1%
     - 10 us max
     - 1.10 / 1.32 / 1.60 us
     - 1.15 / 1.45 / 1.71 us
     - \-
   * - Return from the clipped high range at 50 uA to the low range
     - 10 us max
     - 0.82 / 1.02 / 1.30 us
     - 0.85 / 1.02 / 1.30 us
     - \-
   * - pd held by the input clamp, high range clipped at 50 uA
     - 0.3 V min (project)
     - 0.401 / 0.496 / 0.602 V
     - 0.401 / 0.496 / 0.602 V
     - \-
   * - Output noise, 1 kHz to 10 MHz, low range
     - 200 uV rms max
     - 97.5 / 117.6 / 141.8 uV rms
     - 97.0 / 116.8 / 140.8 uV rms
     - \-
   * - Output noise, 1 kHz to 10 MHz, high range
     - 350 uV rms max
     - 168.1 / 204.0 / 248.1 uV rms
     - 166.8 / 202.2 / 245.7 uV rms
     - \-
   * - Output noise density at 10 kHz, low range
     - \-
     - \-
     - 39.2 / 49.8 / 63.8 nV/rtHz
     - \-
   * - Output noise density at 10 kHz, high range
     - \-
     - \-
     - 60.2 / 74.2 / 90.3 nV/rtHz
     - \-
   * - Density at 10 kHz over sqrt(4kT Rf1), high range
     - 1 min
     - \-
     - 1.24 / 1.29 / 1.35
     - \-
   * - PSRR at 10 kHz, low range
     - 40 dB min
     - 85.5 / 89.2 / 91.1 dB
     - 85.4 / 89.0 / 90.7 dB
     - \-
   * - PSRR at 10 kHz, high range
     - 40 dB min
     - 78.7 / 79.7 / 81.2 dB
     - 81.1 / 82.5 / 84.5 dB
     - \-
   * - PSRR at 1 MHz, low range
     - 20 dB min (project)
     - 37.9 / 40.7 / 43.6 dB
     - 38.0 / 40.9 / 43.8 dB
     - \-
   * - PSRR at 1 MHz, high range
     - 20 dB min (project)
     - 28.1 / 29.6 / 31.0 dB
     - 28.4 / 30.0 / 31.4 dB
     - \-
   * - PSRR at 2 MHz, low range
     - \-
     - \-
     - 30.8 / 32.6 / 34.0 dB
     - \-
   * - PSRR at 2 MHz, high range
     - \-
     - \-
     - 28.0 / 28.8 / 29.5 dB
     - \-

The schematic and extracted columns draw their mismatch in a different order from the
same seeds, so their offset figures differ by more than the netlists do (design notes,
untrimmed sigma below its prediction once the OTA was extracted).

The noise and PSRR rows come from the same run on the tree of cdd53b3, with the six blocks
extracted, at zero and full-scale photocurrent (0 and 50 uA in the low range, 0 and 5 uA in
the high range). Their typical figure is tt at zero photocurrent. The schematic view of the
noise and PSRR rows comes from ``make schematic-rows``; the density and 2 MHz rows have no
schematic figure.

Noise and supply rejection
--------------------------

The noise bench runs .noise on the closed channel at its operating point, with the
photocurrent input as the noise source and out as the output, so every figure is referred
to out. Three sources share the noise. The amplifier's input noise, mostly the OTA's
flicker noise below 100 kHz, and the reference's 10 kOhm source (12.9 nV/rtHz at 27 C)
both reach out with the loop's noise gain. That gain is 1 at low frequency and rises
between the feedback zero and the loop's crossing, to about 8 in the high range. This is
the hump in the plot below, near 2 MHz in the low range and 700 kHz in the high range.
The feedback resistor adds its own sqrt(4kT Rf) at out, 18 nV/rtHz for Rf0 and 58 nV/rtHz
for Rf1 at 27 C.

.. list-table:: Share of each source at tt, zero photocurrent, 1 kHz to 10 MHz
   :header-rows: 1

   * - Source
     - Low range
     - High range
   * - Amplifier
     - 90.0 uV rms (59%)
     - 153.6 uV rms (58%)
   * - Feedback resistor (Rf0, Rf1)
     - 26.3 uV rms (5%)
     - 50.3 uV rms (6%)
   * - 10 kOhm source of ref
     - 69.7 uV rms (36%)
     - 121.6 uV rms (36%)
   * - Total
     - 116.8 uV rms
     - 202.2 uV rms

The percentages are shares of the noise power. The shares come from ngspice's noise
summary of each device in the same runs (benches/noise_share.py). Rf is every rppd unit
of sadmpd_fb, the reference's source is the bench's 10 kOhm resistor, and everything else
counts as the amplifier, because the extracted blocks renumber their devices. The
amplifier's share therefore also holds the output stage, the bias block, the range
switches and the bench's PMOS mirror that feeds ibias. A stiffer reference lowers its
share, which goes with the square root of the source resistance. Above the loop's
bandwidth out follows the OTA's n6, where the Miller capacitor returns, and n6 follows the
NMOS cascode's gate, so the bias generator's noise on vbnc would reach out there. The
100 kOhm and 2 pF filter on the cascode gate keeps it out: without it the low range gave
301 uV rms at ff_hot (noise bench on the schematic, ``signoff sim`` at ff_hot; design notes, supply rejection at 1 MHz and the cascode return).

In the high range the noise bench also checks that the kit's rppd makes noise in the
simulation at all. The density at 10 kHz is divided by sqrt(4kT Rf1), with T the run's
temperature and Rf1 the channel's own transimpedance at 1 kHz in the same run, and the
ratio must be at least 1. With Rf1 alone at 58 nV/rtHz and the other sources near 47
nV/rtHz at 10 kHz (tt), a silent resistor gives a ratio below 1. The low range has no
such check, because there the other sources are larger than Rf0's 18 nV/rtHz.

.. image:: img/noise_density.png

Output noise density at the five corners in both ranges, tt thick at zero photocurrent
and dashed at full scale, the other corners thin (``make plots`` from ``signoff run
signoff/sadmpd.toml`` on the tree of cdd53b3, the six blocks extracted).

The psrr bench puts an ac source on avdd (3.0 to 3.6 V dc) and reads out. A switching
regulator puts its ripple at 1 to 3 MHz, above the loop's bandwidth, so the output stage
must reject avdd there by itself. Its Miller capacitor returns to the OTA's n6, the source
of the NMOS cascode, whose gate is a diode on avss, rather than to o1. The capacitor then
holds oa on a node referred to avss, and the output PMOS no longer acts as a diode from
avdd at high frequency. What remains at 1 MHz comes mostly through the cascode gate's bias
and o1's capacitance to avss.

.. list-table:: Rejection of avdd at out, worst of the five corners and both currents, typical at tt in brackets (psrr bench, extracted, ``signoff run signoff/sadmpd.toml`` on the tree of cdd53b3)
   :header-rows: 1

   * - Frequency
     - Low range
     - High range
   * - 10 kHz
     - 85.4 dB (89.0 dB)
     - 81.1 dB (82.5 dB)
   * - 1 MHz
     - 38.0 dB (40.9 dB)
     - 28.4 dB (30.0 dB)
   * - 2 MHz
     - 30.8 dB (32.6 dB)
     - 28.0 dB (28.8 dB)

10 mV of ripple at 1 MHz therefore reaches out as 0.38 mV at most in the high range, and
0.13 mV in the low range. With the capacitor on o1, as first built, the figures at 1 MHz
were 9 to 16 dB in the low range and 0.6 to 3.2 dB in the high range. With the indirect
compensation the low range's loop gain comes back toward 0 dB at 40 to 60 MHz, well past
the crossing that sets the phase margin, so the gain margin has a row of its own (10 dB)
next to the phase margin in the table above.

.. image:: img/supply_rejection.png

Rejection of avdd at out at the five corners in both ranges, tt thick at zero
photocurrent and dashed at full scale, the dotted lines at the 40 dB limit at 10 kHz and
the 20 dB limit at 1 MHz, and the dashed lines at 1 and 2 MHz (the same run on the tree of
cdd53b3, the six blocks extracted).

Typical curves
--------------

Every plot is drawn by ``make plots`` (doc/plots.py) from the folders of ``signoff run
signoff/sadmpd.toml`` on the tree of cdd53b3, with the six blocks extracted, and the records
named under it, and its footer names its source.

.. image:: img/transfer_inl.png

Transfer and INL at the five corners (dc bench, extracted).

.. image:: img/closed_loop.png

Closed-loop transimpedance at 0.5 and 50 uA, tt thick and the other corners thin (ac
bench, extracted).

.. image:: img/loop_gain.png

Loop gain and phase at tt, broken between the output stage's oa and the feedback block's
force input by Tian's probe (stb bench, extracted). The dotted line in the upper panel
marks the gain margin where the phase crosses -180 deg.

.. image:: img/offset_histogram.png

Untrimmed offset of 40 seeds at tt against the sizing script's prediction for the drawn
OTA (offset bench, extracted).

.. image:: img/trim_residual.png

Offset left after the production trim: 20 seeds on each of tt, ss_cold and ff_hot at
27 C on the transistors (trim bench, extracted), and 500 model copies a corner
(``make yield``).

.. image:: img/dac_transfer_dnl.png

Offset against trim code and the DNL of each step, 20 seeds at 27 C on tt, ss_cold and
ff_hot (``make dac-steps``, extracted).

.. image:: img/drift.png

Offset drift over temperature after a 27 C trim, 20 seeds at tt (drift and trim benches,
extracted). The drift bench reports the ends of its sweep, so each seed is drawn through
-40, 27 and 105 C only.

Drawn blocks
------------

Each analog block is drawn by a script of its own (layout/) and signed off by its own
configuration: zero DRC errors, an LVS match, extraction, and a row on the block alone with
its neighbours' netlists as loads. Wiring is the capacitance that extraction adds inside the
block. The OTA, output stage and feedback block figures come from ``signoff run`` of their
configurations on the tree of f027f9c, the others from the same command on fc018d7.

.. list-table::
   :header-rows: 1
   :widths: 14 10 9 37 12 18

   * - Block
     - Area
     - Wiring
     - Own row
     - Limit
     - Worst corner
   * - sadmpd_ota
     - 8446 um2
     - 340 fF
     - gain-bandwidth from inp to oa through the output stage
     - 4.2 MHz min
     - 6.22 MHz (ss_hot)
   * - sadmpd_out
     - 7073 um2
     - 88 fF
     - unity gain from o1 to oa into the feedback block and the ADC
     - 9.3 MHz min
     - 10.34 MHz (ss_hot)
   * - sadmpd_fb
     - 11003 um2
     - 348 fF
     - Rf1 / Rf0 off 10; force switch at 50 uA; input clamp's drain current with pd at ref
     - 1% max; 300 Ohm max; 50 pA max
     - 0.0017% (ss_cold); 160.3 Ohm (ss_hot); 5.45 pA (ff_hot)
   * - sadmpd_bias
     - 1442 um2
     - 135 fF
     - a copy of the OTA's tail; the output stage's sink
     - 28.5 to 31.5 uA; 90 to 110 uA
     - 30.23 to 30.53 uA; 98.34 to 104.42 uA
   * - sadmpd_trim
     - 6750 um2
     - 494 fF
     - full scale at code +31 and -31 over the tail copy
     - 12.0% min
     - 12.81% (ss_hot)
   * - sadmpd_lvl
     - 7546 um2
     - 385 fF
     - dvdd-valid detector after the last bit, both supply orders
     - 50 mV min
     - 166.8 mV (ff_cold)

.. image:: img/layout_sadmpd_ota.png

.. image:: img/layout_sadmpd_out.png

.. image:: img/layout_sadmpd_fb.png

.. image:: img/layout_sadmpd_bias.png

.. image:: img/layout_sadmpd_trim.png

.. image:: img/layout_sadmpd_lvl.png

From the top, from ``make layout-png``: the OTA (common-centroid input pair in its own
well, interdigitated mirrors, the cascode gate filter below them), the output stage (60 um
by 60 um Miller capacitor), the feedback block (Cf0 and Cf1, the interleaved rppd row, the
switches and the input clamp above Cf1), the bias generator, the DAC (the 7 by 5 unit array in its ring of dummies, the
cascodes above it and the steering beside them) and the level shifters (eight bits in a row
with the detector's replica among them).

Range selection
---------------

gain selects the range at any time while the channel runs. Both networks switch at once,
and out settles to 0.1% of its new value within 2.2 us at every corner at 4 uA, in either
direction (rangestep bench, ``signoff run`` on the tree of cdd53b3). The change up overshoots by about 2.5% and
the change down dips about 55 mV below ref on the way. A photocurrent above 5 uA in the
high range drives out to the rail and pulls pd down. An input clamp in the feedback block
then holds pd at 0.40 V (ss_cold) to 0.60 V (ff_hot), so the idle network's switch
junctions stay off. The clamp is an NMOS from pd to a drain fed from avdd through a PMOS
gated by en_hb, with its gate on ref. It is off while pd sits at ref (5.5 pA at ff_hot,
most of it the simulator's node shunt; fb_block bench, extracted, ``signoff run
signoff/sadmpd_fb.toml`` on the tree of f027f9c) and draws nothing from avdd while the channel is
powered down, when light can pull pd below avss. The channel comes back within 1.3 us of a
change to the low range from the clipped state.

Power-up and power-down
-----------------------

The channel is off, with out pulled to avss and only leakage drawn, whenever en is low
or dvdd is absent. This holds in either supply order, because a dvdd-valid detector in
the avdd domain keeps the internal enable low until every level shifter has resolved.
Power-up is therefore:

1. Bring up avdd and dvdd in either order, with ibias and ref present, and rstb low
   while dvdd rises.
2. Drive trim[5:0] with the part's stored code, or release rstb and write the code's
   frame to the trim register.
3. Raise en. out reaches ref + 20 kOhm x Iph within 3.02 us at every corner (startup
   bench, 5 uA, on the macro with the register: ``signoff run`` on the tree of cdd53b3).

With en low the macro draws under 0.06 uA from avdd even with 50 uA of light, and the
same holds with avdd up and dvdd lost. With sel = 0 the trim code is read continuously
from the pins, so it must stay static while en is high: a change moves out at once. With
sel = 1 the code changes only at the end of a frame, in one step.

Production trim
---------------

The tester trims each part once at 27 C, with the photodiode dark (zero photocurrent)
and ref at 1.2 V. ``trim.trim(read)`` in trim/ runs the search. ``read(code)`` applies a
signed code from -31 to +31 (trim5 high for a negative code, trim[4:0] the magnitude),
waits for out to settle (the trim bench waits 2 us after each code on the transistors), and returns out - ref in volts. The procedure
reads code 0, then sets the magnitude bits from the top, keeping each bit while the
reading has not crossed zero, and finally compares the last code with the next one on
the other side of zero and keeps the nearer. A part passes when the kept residual is
250 uV or less. A reading that is missing, not a number or not finite raises
``TrimError``, and the part gets no code.

The trim is made in the low range, and the same code serves the high range: the offset
is referred to the amplifier's input and the DC noise gain is 1 in both ranges. On the 60
seeds of the trim bench, out - ref in the high range with the low range's code stayed
within 227.5 uV (trim bench, ``signoff run signoff/sadmpd.toml`` on the tree of cdd53b3). About 11 uV
of that reading comes from the simulator's 1 TOhm node shunts, not from the circuit.

For example, a part that reads +1.520 mV at code 0 (436 uV a step) takes six readings:

.. list-table::
   :header-rows: 1

   * - Code
     - out - ref
     - Decision
   * - 0
     - +1.520 mV
     - positive, so search the negative codes
   * - -16
     - -5.456 mV
     - crossed, drop bit 4
   * - -8
     - -1.968 mV
     - crossed, drop bit 3
   * - -4
     - -0.224 mV
     - crossed, drop bit 2
   * - -2
     - +0.648 mV
     - keep bit 1
   * - -3
     - +0.212 mV
     - keep bit 0

Codes -3 (+212 uV) and -4 (-224 uV) straddle zero, so -3 is kept and the part passes.
The tester stores -3 and drives it on trim[5:0] (trim5 high, trim[4:0] = 00011) at
every power-up.

.. code-block:: python

   from trim import trim

   result = trim(lambda code: tester.apply_code_and_read(code))
   if result.passed:
       tester.store_code(result.code)
   else:
       tester.reject(result.reason)

Through the trim register the tester sends each code as a frame. ``trim.word(code,
gain)`` gives the word (sel set), ``trim.frame`` its eight sdi bits and ``trim.decode``
reads eight sdo bits back as sel, gain and code. ``trim.through_register(write,
measure)`` makes the read function: it writes the code's frame and then reads out - ref.
In the example above code -3 is word 163 (1010 0011), frame bits 1, 0, 1, 0, 0, 0, 1, 1.

.. code-block:: python

   from trim import through_register, trim

   read = through_register(tester.send_frame, tester.read_out_minus_ref)
   result = trim(read)

The 500-seed record (``make yield``) trims the model with this procedure at 27 C on tt,
ss and ff, with offsets drawn from the CI run's untrimmed sigma and DAC bit weights
drawn from the step record's spread. All 500 copies passed on each corner, with a residual sigma of 124 to 126 uV and a worst residual of 248.9, 230.9 and 237.0 uV on tt, ss and ff (``make yield`` on dbe9e1c with the model fitted to the six extracted blocks, doc/records/yield_summary.csv). The worst copy at tt lands 1.1 uV inside the limit, 31 uV beyond half a step. The effective second pole and zero sit close together at tt; this is the fit's way of matching the phase at crossover, and the pair moves from corner to corner.

Trim register
-------------

The macro holds a trim register on the kit's 1.2 V standard cells in the dvdd domain,
written through a three-wire serial port. It can hold the range and the trim code in place
of the gain and trim pins; en stays a pin.

.. list-table::
   :header-rows: 1
   :widths: 16 16 16 26 26

   * - Bit
     - 7
     - 6
     - 5
     - 4 to 0
   * - Field
     - sel
     - gain
     - sign, 1 lowers out
     - magnitude
   * - After rstb
     - 0
     - 0
     - 0
     - 00000

With sel = 0 the pins drive the channel, with sel = 1 the register's gain and code do. A
frame is csb low, eight bits on sdi, MSB first, sampled at sclk rising, then csb high. At
csb rising the register takes the word only if exactly eight sclk rising edges came in the
frame; any other frame, including one of no edges or of 24 or 40 bits, is dropped and the
register keeps its word. The code at the level shifters changes only at csb rising, in one
step. While a frame shifts, sdo sends the word from before it, MSB first: bit 7 from csb
falling and each next bit from an sclk falling edge. sdo is low while csb is high. rstb
is asynchronous and active low; it clears the register without a clock and must be low
while dvdd rises.

.. image:: img/serial_frames.png

Frames on the transistors at tt (serial bench, ``signoff run signoff/sadmpd.toml`` on the tree of cdd53b3): with the pins at the low
range and code 0, word 245 (the high range at code -21) with sdo reading 0, then seven
bits, dropped, with sdo reading word 245's top seven bits. out - ref follows the word to
the pins' reading for the same range and code, and stays there after the short frame.
At the five corners (the same run) the written word put out - ref within 21 uV of the
pins' reading, and sdo read 0 and then word 245's top seven bits at every corner.

.. list-table:: Serial timing (routed register, slow 1.08 V 125 C and fast 1.32 V -40 C, 5% derate)
   :header-rows: 1
   :widths: 50 25 25

   * - Path
     - Slow
     - Fast
   * - sdi setup needed before sclk rising
     - 0.08 ns
     - -0.01 ns
   * - sdi hold needed after sclk rising
     - 0.18 ns
     - 0.13 ns
   * - sclk falling to sdo
     - 1.24 to 2.10 ns
     - 0.52 to 0.87 ns
   * - csb falling to sdo (bit 7)
     - 0.90 to 1.09 ns
     - 0.38 to 0.51 ns

The figures come from the flow's timing report of the routed register (``make reg`` on 21fde91). The
timing constraints give the master 10 ns of setup and hold on sdi at 20 MHz, read sdo
20 ns after sclk falling, keep csb falling 25 ns before the first sclk rising edge and
rising 25 ns after the last falling edge, and hold csb high 50 ns between frames.

Behavioural model
-----------------

model/sadmpd_amp.va is a Verilog-A model of the OTA and output stage as one two-stage
amplifier, with the trim DAC, compiled by OpenVAF (``make model``). It is continuous-time
only. The feedback block is not in the model: place cells/sadmpd_fb.spice with its force
input on the model's out and its pd terminal on inn, drive its range inputs at avdd levels,
tie its ref port to the reference and its en_hb port low, leave its clamp port open, and
take the channel's out from the block's sense output, as the channel does. Give pd,
the model's out and the sense output a nodeset at the reference. The model's equations are

.. code-block:: text

   vd  = v(inp) - v(inn) + vos + vdac(code)
   n1  = vsat tanh(a0 vd / vsat) / (1 + s / (2 pi fp1))
   n2  = n1 (1 + s tz) / (1 + s / (2 pi fp2))
   out = vo0 + n2, held between vol and avdd - voh with knees of width vclip
   i(inp), i(inn) = s cin v(input)

with vdac(code) the sum of the set magnitude bits' weights, up0 to up4 for a positive
code and minus dn0 to dn4 for a negative one. Its parameters come from block simulations
at the same corner. The gain-bandwidth, second pole and zero are fitted by least squares
on the amplifier's complex open-loop response from a third to three times the loop's
crossover, in the channel with all its loads, at each photocurrent; they are effective
values that reproduce the phase at crossover, not the physical poles. The DAC weights and
the output limits come from the channel's own code table at 27 C.

.. list-table:: Model parameters fitted at tt, 27 C, 0.5 uA (``signoff run signoff/sadmpd.toml`` on the tree of cdd53b3)
   :header-rows: 1

   * - Parameter
     - Value
     - Meaning
   * - a0
     - 106.4 dB (2.10e5)
     - DC gain
   * - fp1
     - 40.43 Hz (gain-bandwidth 8.49 MHz)
     - dominant pole
   * - fp2
     - 14.51 MHz
     - effective second pole
   * - tz
     - 17.11 ns (left-half-plane zero at 9.30 MHz)
     - effective zero as 1 / (2 pi fz), negative in the right half-plane
   * - cin
     - 0.260 pF
     - each input to avss
   * - vo0
     - 1.2 V
     - out at zero input
   * - voh, vol
     - 25.4 mV, 95.2 mV
     - output limits below avdd and above avss
   * - vos
     - 9.45 uV
     - offset at code 0, out - ref
   * - up0 to up4
     - 432.02, 867.90, 1740.0, 3484.0, 6969.1 uV
     - bit weights, positive codes
   * - dn0 to dn4
     - 431.81, 867.68, 1739.4, 3482.0, 6965.6 uV
     - bit weights, negative codes

Started from zero, a deck of the model can meet a flat region of its output clamp on
Newton's first step, so give out a nodeset near its working point (design notes, the
model's cold operating point).
