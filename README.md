# sadmpd

sadmpd is a hard macro for SG13G2 optical-link transceivers: a monitor-photodiode
transimpedance channel. The photodiode current enters a two-stage amplifier whose
feedback network is a 20 kOhm rppd resistor with a cap_cmim capacitor across it,
so out sits at the 1.2 V reference with no light and rises by 20 mV per microampere,
to 2.2 V at 50 uA. With the gain pin high a 200 kOhm network takes its place, and the
same swing reads 0.05 to 5 uA. A 6-bit sign-magnitude current DAC cancels the amplifier's
offset after a production trim, to 250 uV or less, and the trim procedure that the
production tester runs is part of the deliverable (trim/). Every device is sg13_hv
MOS or a kit passive on a 3.0 to 3.6 V supply. The trim, gain and enable pins are 1.2 V
logic. An on-chip trim register on the kit's 1.2 V standard cells, written through a
three-wire serial port (csb, sclk and sdi, with sdo reading back), can hold the range and
the trim code in place of the pins (section Trim register). Sign-off state (.ci/run on a
clean clone of ff6f57f): the channel's `signoff run signoff/sadmpd.toml` ends SIGNOFF OPEN,
not signed off, with every row of the specification met and one listed miss (section
Planted faults); each drawn block's own configuration ends SIGNOFF PASS. The channel drawn
as one cell and the macro drawn are not built yet (signoff/pending).

```
 ibias ─►[bias]──vbp,vbpc,vbnc,vbn─────────────┬──────────────┬───────────┐
             ▲ en_h                            ▼              ▼           ▼
 en,gain,  ──►[lvl]──en_h, sgn_h, mag_h[4:0]─►[trim]──iup,idn─►[ota]──o1──►[out]──oa───┐
 trim[5:0]     │     (dvdd-valid gates en_h)                 inn ▲   ▲ inp              │ force
 (via [reg])   └──gain_h─────────────────────────────────────────┼───┼──────────►[fb]◄─┘
 ref ─(source impedance)─────────────────────────────────────────┘   │            │ │ sense
 pd ─(photodiode: current source, 10 pF, cathode on pd)──────────────┴────────────┘ └──► out ─► ADC 2 pF
```

## Results

Each row is given in three views. The extracted column comes from `signoff run
signoff/sadmpd.toml`, the command that CI runs, on the tree of cdd53b3 (its report is
build/signoff/sadmpd/report.json, and each run's log lies beside it). There all six analog
blocks are simulated from the netlists that signoff extracts from their drawn layouts, with
wiring capacitance and no wiring resistance (the configuration keeps signoff's default,
parasitics "c"); the DAC's netlist leaves out its shorted dummies (section Drawn blocks). The
wiring between the blocks is still the estimate in cells/sadmpd_core.spice, until the
channel is drawn as one cell. signoff's own table and values file label these figures
"configured"; the cells.spice of each run folder holds the extracted subcircuits. The
startup and serial benches run the whole macro with the register on transistors in the same
run. The model column comes from the Verilog-A model fitted to the extracted blocks at each
corner in the same run (model and model_loop benches), and for the trim from the 500-seed
record of `make yield` (doc/records/yield_summary.csv, on dbe9e1c, before the compensation
and the clamp changed). The schematic column comes from `make schematic-rows`
(doc/records/schematic_rows.csv) on cdd53b3, every block from its SPICE netlist. Two block
configurations' descriptions were edited in the tree during that run (committed in 92cbe2a),
which the run does not read, so the record's first line says "+changes". Every measured row
was met there, but one trim seed stopped (tt sample 7, ngspice's "timestep too small" at
node bref, the bench's bias mirror, 3.05 us into the supply ramp), so signoff gave the two
trimmed-offset rows no value and the schematic figures of those rows come from the other 59
seeds' logs (design notes, a trim seed that stopped on the schematic). Worst means worst over the five corners and, where a row has them, both photocurrents (0.5
and 50 uA, or 0.05 and 5 uA in the high range). Mismatch rows use fixed seeds.

| Row | Limit | Schematic | Extracted | Model | Bench |
|---|---|---|---|---|---|
| Transimpedance at tt | 19.8 to 20.2 kOhm | 20.000 kOhm | 20.000 kOhm | - | dc |
| Transimpedance, every corner | 17.5 to 22.5 kOhm | 17.85 kOhm (ff_cold) to 22.32 kOhm (ss_hot) | 17.85 kOhm (ff_cold) to 22.32 kOhm (ss_hot) | - | dc |
| Transfer INL, 0.5 to 50 uA | 0.05% | 0.00009% (ff_hot) | 0.00009% (ff_hot) | - | dc |
| Closed-loop bandwidth | 1 MHz, extracted | 1.49 MHz (ss_hot) | 1.48 MHz (ss_hot) | 1.45 MHz (ss_hot) | ac; model |
| Phase margin | 55 deg, extracted | 68.6 deg (ff_hot) | 69.4 deg (ff_hot) | 71.9 deg (ff_hot) at 0.5 uA | stb; model_loop |
| Model against transistors, closed-loop bandwidth | 15% | - | - | 2.78% (ff_cold) | model |
| Untrimmed offset sigma, 40 seeds a corner | 2.5 mV | 1.37 mV (ss_cold) to 1.59 mV (ff_hot) | 1.46 mV (ss_cold) to 1.68 mV (ff_hot) | - | offset |
| Measured over predicted sigma, tt | 0.769 to 1.429 | 1.032 (tt) | 1.167 (tt) | - | offset |
| Trim range each way | 10 mV | 11.22 mV (ff_cold), 13.52 mV at tt | 11.22 mV (ff_cold), 13.51 mV at tt | 13.48 mV (ff) at 27 C | range; model |
| Offset after trim at 27 C, 20 seeds on tt, ss, ff | 250 uV | 209.0 uV (ff at 27 C), 59 of 60 seeds (tt sample 7 stopped) | 217.7 uV (ff at 27 C) | 248.9 uV (tt), 500 of 500 copies a corner | trim; make yield |
| Supply current at zero photocurrent, tt | 250 uA | 187.8 uA | 186.8 uA | - | idle |
| Start-up to 2 mV of final | 20 us | 3.01 us (ss_hot) | 3.02 us (ss_hot), on the macro | - | startup |
| Offset drift after a 27 C trim, 20 seeds (stretch) | 1 mV | 0.55 mV (tt) | 0.68 mV (tt) | - | drift |
| Settling of a 5 to 50 uA step to 0.1% (stretch) | 2 us | 0.81 us (ss_hot) | 0.81 us (ss_hot) | - | settle |
| High range: transimpedance at tt | 198 to 202 kOhm | 200.00 kOhm | 200.00 kOhm | - | dc |
| High range: transimpedance, every corner | 175 to 225 kOhm | 178.5 kOhm (ff_cold) to 223.2 kOhm (ss_hot) | 178.5 kOhm (ff_cold) to 223.2 kOhm (ss_hot) | - | dc |
| High range: phase margin | 55 deg, extracted | 63.3 deg (ff_hot) | 64.3 deg (ff_hot) | - | stb |
| High range: model against transistors, bandwidth | 15% (project) | - | - | 1.02% (ff_cold) | model |

The untrimmed sigma's extracted figures are a new draw from the same seeds: the cascode gate
filter in the OTA and the input clamp in the feedback block changed the order in which the
netlist's instances draw their mismatch, so the offsets of every seed moved (the figures on
the tree of fc018d7, before those devices, were 1.29 to 1.50 mV, measured over predicted
1.039). 200 seeds of another draw gave 1.49 mV on a04e6f93b8f4 (design notes, untrimmed
sigma below its prediction once the OTA was extracted).

Measured over predicted sigma divides by the prediction for the netlist that ran: the
schematic's in the schematic column, the drawn OTA's (one instance a finger, as extracted) in
the extracted column.

The project holds rows of its own, all met in the same run with the six blocks extracted:

| Row | Limit | Extracted, worst | Bench |
|---|---|---|---|
| Start-up ends at the transfer's own value (out - ref at 5 uA) | 87.5 to 112.5 mV | 89.3 mV (ff_cold) to 111.6 mV (ss_hot) | startup |
| Power-down current, en low with 50 uA of light, low range | 1 uA | 0.059 uA (ff_cold) | idle |
| the same, high range | 1 uA | 0.059 uA (ff_cold) | idle |
| avdd current with dvdd absent or lost | 1 uA | 0.060 uA (ff_cold) | startup |
| dvdd-valid detector after the last level-shifter latch | 50 mV | 167 mV (ff_cold) | lvl_order |
| dvdd at which the detector releases | 1.0 V | 0.938 V (ss_cold) | lvl_order |
| High range: closed-loop bandwidth at 0.05 and 5 uA | 0.3 MHz | 0.55 MHz (ss_hot) | ac |
| High range: transfer INL, 0.05 to 5 uA | 0.05% | 0.0001% (ss_hot) | dc |
| Force switch resistance at 50 uA | 300 Ohm | 160 Ohm (ss_hot) | dc |
| High range: out - ref with the low range's trimmed code, 27 C, 20 seeds on tt, ss, ff | 250 uV | 227.5 uV (ff at 27 C) | trim |
| Range change at 4 uA, low to high, to 0.1% | 10 us | 2.19 us (ss_hot) | rangestep |
| Range change at 4 uA, high to low, to 0.1% | 10 us | 1.71 us (ss_hot) | rangestep |
| Return from the clipped high range at 50 uA to the low range, to 0.1% | 10 us | 1.30 us (ff_hot) | rangestep |
| pd held by the input clamp while the high range is clipped at 50 uA | 0.3 V | 0.401 V (ss_cold) | rangestep |
| Loop gain margin, low range, 0.5 and 50 uA | 10 dB | 17.8 dB (ss_cold) | stb |
| Loop gain margin, high range, 0.05 and 5 uA | 10 dB | 27.9 dB (ss_cold) | stb |
| Output noise, 1 kHz to 10 MHz, low range, 0 and 50 uA | 200 uV rms | 140.8 uV rms (ff_hot) | noise |
| Output noise, 1 kHz to 10 MHz, high range, 0 and 5 uA | 350 uV rms | 245.7 uV rms (ff_hot) | noise |
| High range: density at 10 kHz over sqrt(4kT Rf1) | 1 or more | 1.24 (ss_cold) | noise |
| PSRR from avdd at 10 kHz, low range | 40 dB | 85.4 dB (ss_hot) | psrr |
| PSRR from avdd at 10 kHz, high range | 40 dB | 81.1 dB (ss_cold) | psrr |
| PSRR from avdd at 1 MHz, low range | 20 dB | 38.0 dB (ss_hot) | psrr |
| PSRR from avdd at 1 MHz, high range | 20 dB | 28.4 dB (ff_hot) | psrr |
| Model's phase margin at 0.5 uA | 55 deg | 71.9 deg (ff_hot) | model_loop |
| Model's unity-gain frequency in its loads | 4 to 18 MHz | 7.53 (ss_hot) to 14.12 MHz (ff_cold) | model_loop |
| Model against transistors, bandwidth, fitted at 27 C | 15% | 2.51% (ff_hot) | model |
| Channel's code table against the model's bit weights | 0.25 LSB | 0.060 LSB (ff_hot) | model |

The start-up row keeps a channel that never starts from passing the start-up time. The
detector rows hold the dvdd-valid detector's release after every code latch has resolved,
in both supply orders, on the drawn level shifters. The high
range's trimmed reading carries about 11 uV from the simulator's 1 TOhm node shunts, which
draw 60 pA from pd through the two networks (design notes, an offset shift of the high
range). The trim step referred to the input is 436 uV at tt (range bench, the mean of the
62 steps). The 1 MHz rejection aims at 30 dB in the high range; it is 30.4 to 31.4 dB at the cold
corners, 29.8 to 30.0 dB at tt and ss_hot, and 28.4 dB at ff_hot. Rows and parts that are not done yet are listed with their reasons in
signoff/pending, which CI prints. It holds one listed miss: the Miller capacitor at a third
of its size no longer moves the phase margin (section Planted faults), so the run ends
SIGNOFF OPEN rather than SIGNOFF PASS. It also lists what is not built yet: the channel
drawn as one cell (sadmpd_core), the macro drawn with the LVS of the whole macro, its LEF
abstract and the feedthrough row (sadmpd_macro), and the two planted faults that come with
them (sclk beside pd, and the reset dropped from the register word's lower seven bits).

The startup and serial benches run the whole macro with the register on transistors, whose
netlist carries each routed net's wiring from the flow (design notes, the serial bench
stopped on the register once the level shifters were drawn). In the same run the start-up
took 1.97 to 3.02 us (ss_hot), out - ref ended at 89.27 to 111.60 mV, avdd drew 0.060 uA at
most with dvdd absent or lost, and the serial bench counted no errors at the five corners.

## Drawn blocks

Every analog block is drawn by a short KLayout script of its own from the kit's PCells into
build/gds/ (`make layout`; the GDS is built, never committed). layout/core.py draws
sadmpd_ota and sadmpd_out, and fb.py, bias.py, trim.py and lvl.py draw the other four; the
helpers they share (rows of PCell units on Metal2 tracks, tap rings, trunks and straps) are
in layout/sheet.py. Every port is labelled on metal in the top cell, and every N+ area lies
within 20 um of a substrate tie.

- sadmpd_ota: the input pair is a common-centroid array of four-finger units, ABBA over BAAB,
  with a dummy at each end of both rows, in its own n-well on the tail node. The NMOS
  mirrors are interdigitated in one row with dummies at its ends and their cascodes in a
  row of their own. The PMOS cascodes (ABBA), the PMOS mirror (ABBA with dummies) and the
  tail share the avdd well. Each matched pair is routed on mirrored tracks. The cascode gate
  filter sits below the NMOS section in a ptap ring of its own: ten rppd units in a row under
  the 36.5 um cap_cmim, whose bottom plate is on avss.
- sadmpd_out: the sink and power-down NMOS, the output PMOS and the o1 pull-up, and above
  them the 60 um by 60 um Miller cap_cmim with its return (comp, the OTA's n6) on the top
  plate and oa on the bottom plate.
- sadmpd_fb: one row of 24 rppd segments of the 10 kOhm unit at a 2 um pitch, Rf1's twenty
  with Rf0's two placed symmetrically among them (places 4 and 17) and a dummy at each end.
  Cf0 and Cf1 sit beside the row, and the force and sense switches at its east end, where
  oa and out leave the block, each PMOS pair in a well on its own net. Force and sense leave
  each network's end on separate tracks, so the sense wire carries no current. The input
  clamp's NMOS (its own ptap ring) and its PMOS feed (an avdd well) sit above Cf1.
- sadmpd_bias: the NMOS reference diode and its two copies interdigitated in 2 um fingers
  with dummies, their cascodes in a row of their own, and the PMOS diode interdigitated with
  its copy between dummies in the avdd well.
- sadmpd_trim: the 31 unit columns in one 7 by 5 array, bit 0 in the centre and every bit's
  columns point-symmetric about it, with a full ring of dummy units. Each unit is one series
  stack of eight 1.5 um by 1 um segments. The cascodes sit in a row of their own above the
  array, and the steering and sign switches beside it in a ptap1 ring.
- sadmpd_lvl: the eight level-shifter bits as equal columns in one row, with the detector's
  replica bit in the middle of them. The dvdd-side input stages share a dvdd well along the
  south edge and return on a ground strap of their own, which joins avss at one end.

`make layout-png` writes the pictures below.

![sadmpd_ota](doc/img/layout_sadmpd_ota.png) ![sadmpd_out](doc/img/layout_sadmpd_out.png)
![sadmpd_fb](doc/img/layout_sadmpd_fb.png) ![sadmpd_bias](doc/img/layout_sadmpd_bias.png)
![sadmpd_trim](doc/img/layout_sadmpd_trim.png) ![sadmpd_lvl](doc/img/layout_sadmpd_lvl.png)

Each block is signed off on its own by signoff/CELL.toml: zero DRC errors in the kit's
deck, an LVS match, extraction, and one row (two for the feedback block and the bias
generator) of the block alone with its real neighbours as loads, the neighbouring cells'
own netlists. Wiring is the capacitance that extraction adds to the block.

| Block | Area | Wiring | Row | Limit | Extracted, worst corner |
|---|---|---|---|---|---|
| sadmpd_ota | 8446 um2 | 340 fF | gain-bandwidth into its real loads | 4.2 MHz | 6.22 MHz (ss_hot) |
| sadmpd_out | 7073 um2 | 88 fF | unity gain of the stage from o1 to oa into its real loads | 9.3 MHz | 10.34 MHz (ss_hot) |
| sadmpd_fb | 11003 um2 | 348 fF | Rf1 / Rf0 off 10 | 1% | 0.0017% (ss_cold) |
| | | | force switch at 50 uA | 300 Ohm | 160.3 Ohm (ss_hot) |
| | | | input clamp's drain current with pd at ref | 50 pA | 5.45 pA (ff_hot) |
| sadmpd_bias | 1442 um2 | 135 fF | a copy of the OTA's tail on vbp and vbpc | 28.5 to 31.5 uA | 30.23 (ss_cold) to 30.53 uA (ff_hot) |
| | | | the output stage's sink on vbn | 90 to 110 uA | 98.34 (ss_cold) to 104.42 uA (ff_hot) |
| sadmpd_trim | 6750 um2 | 494 fF | full scale at code +31 and -31 over the tail copy | 12.0% or more | 12.81% (ss_hot) |
| sadmpd_lvl | 7546 um2 | 385 fF | dvdd-valid detector after the last bit, both supply orders | 50 mV | 166.8 mV (ff_cold) |

The OTA, output stage and feedback block figures come from `signoff run` of their
configurations on the tree of f027f9c, the other three from `signoff run` of theirs on
fc018d7. The OTA and output stage rows are 70% of the schematic's worst corner, to catch a
drawn block that loses that much to its wiring. Both blocks' benches changed with the
compensation: the OTA's gain-bandwidth is read at the output stage's oa with the Miller
capacitor on n6 (the schematic's worst is 6.22 MHz at ss_hot, as before), and the output
stage's unity gain is read with the capacitor's return held at AC ground, where it now
loads oa (10.38 MHz on the schematic at ss_hot, against 13.2 MHz with the capacitor on o1).
Both schematic figures come from `signoff sim signoff/sadmpd_ota.toml ota_block` and
`signoff sim signoff/sadmpd_out.toml out_block` with --schematic at ss_hot, run on the
working tree that became f027f9c before the cascode gate filter and the clamp went in.
The clamp's leakage reading holds 3.0 to 3.6 pA from the simulator's 1 TOhm shunt on the
drain node itself. The DAC's limit is where
the channel's narrowest trim range (11.21 mV at ff_cold, where the ratio is 13.48%) would
fall to the 10 mV that the trim range rows need. The feedback block's DC rows see no wiring
resistance, since extraction is capacitance only; a side run with resistance extracted gave
Rf0 20.018 kOhm at tt and the force path 199 Ohm at ss_hot (design notes, the four remaining
blocks drawn).

tests/test_centroid.py checks from the GDS that the two halves of the input pair share
their centroid, and a planted fault (the pair placed AABB) makes it fail.
tests/test_dac_centroid.py requires each DAC bit's gate centroid to lie on the array's
centre within 10 nm, and fails on a case with bit 1 placed off centre. The DAC's ring of
dummies is 256 transistors with every terminal on avdd, as many as the DAC itself, and made a
trim seed about 1.6 times as slow, so the channel simulates Magic's netlist of the DAC with
the shorted dummies left out (layout/without_dummies.py, written by `make layout`), which
signoff matches against the schematic. `make rules` measures, on every GDS, two rules that
the kit's deck as run here leaves out (LU.b, the distance from any point of an active area
to its nearest substrate or well tie, and the spacing beside wide metal), and CI runs it.

## Records

Runs that CI does not make, each by one make target, recorded with the command, date,
netlists and commit in the first line of each file under doc/records/. All but the
schematic rows simulate the six analog blocks from their extracted layouts, and the yield
record runs the model fitted to them in the sign-off run on the tree of fc018d7. Each was
run again once every block was drawn, on the commits named below. The crossings and the
schematic rows were run again after the Miller capacitor moved to n6 and the input clamp
went in; the second power-up draw, the DAC steps and the yield were not, so they describe
the channel before that change (plain Miller compensation, no clamp). The change adds no
DC path to the trim other than the clamp's leakage at pd, but its new devices change the
order in which every seed draws its mismatch, so those records' seeds are not the
channel's seeds now.

| Target | What it runs | Result |
|---|---|---|
| `make powerup-seed2` | trim bench, 72 seeds of a second draw at tt, ss and ff, 27 C (on dbe9e1c) | 72 of 72 seeds powered up and trimmed, no stops; worst residual 226.3 uV (tt), 226.3 uV (ss), 231.5 uV (ff) |
| `make dac-steps` | all 63 codes on 20 seeds at 27 C on tt, ss and ff (on 1e83d25) | 60 of 60 runs; largest step error 0.114, 0.112 and 0.117 LSB on tt, ss and ff (all on one seed, the step from +15 to +16), DNL -0.114 to +0.117 LSB, LSB 433.5 to 435.7 uV |
| `make crossings` | offset (40 seeds), trim (4 seeds), range, idle, startup, dc, ac, stb, settle, rangestep, noise, psrr and serial at the seven crossings, both ranges where a row has them (on cdd53b3) | no stops, 1267 figures; bandwidth 1.57 MHz, phase margin 68.9 deg and gain margin 16.9 dB at worst in the low range, 0.55 MHz, 63.6 deg and 27.1 dB in the high range, transimpedance 17.85 to 21.78 kOhm and 178.5 to 217.9 kOhm (the tt-only window of the typical rows is missed there, as it must be), trim range 11.20 mV, trimmed residual 218.0 uV and 230.1 uV in the high range with the same code, start-up 2.71 us, range changes 2.25 us at worst, pd held at 0.415 V or more while clipped, force switch 171 Ohm, noise 141.6 and 245.8 uV rms, rejection at 1 MHz 39.4 dB and 28.2 dB, serial errors 0 at every crossing; untrimmed sigma 1.45 to 1.69 mV (40 seeds, from the recorded offsets: signoff measures no sigma row there, because the sizing script predicts only at the five corners) |
| `make schematic-rows` | every bench of the channel with --schematic (on cdd53b3) | the schematic column above; 349 rows measured, every one met; trimmed_offset and trimmed_offset_high not measured, because one of the 60 trim seeds stopped (tt sample 7, timestep too small during the supply ramp; design notes) |
| `make yield` | 500 model copies a corner at 27 C on tt, ss and ff, offsets drawn from the untrimmed sigma of the sign-off run's trim seeds and DAC bit weights from the step record's spread, each trimmed with trim/ (model from the run on the tree of fc018d7, on dbe9e1c) | 500 of 500 copies trimmed within 250 uV on each corner; residual sigma 125.6, 124.8 and 124.3 uV, worst 248.9, 230.9 and 237.0 uV on tt, ss and ff (doc/records/yield_summary.csv, histogram and failures beside it) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| avdd, avss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | logic supply of the pin receivers |
| ibias | in | 10 uA | bias current into the pin, which sits about 2.1 V above avss (schematic operating point at tt) |
| ref | in | 1.2 V | reference, from a source of up to 10 kOhm |
| pd | in | about 1.2 V | photodiode cathode, 0 to 50 uA out of the pin; held at 0.4 V or more by the input clamp while the high range is clipped (rangestep, extracted, run of cdd53b3) |
| out | out | 1.2 to 2.2 V | ref + Rf x Iph (20 or 200 kOhm), drives a 2 pF ADC input |
| en | in | dvdd logic | high runs the channel, low powers it down with out at avss |
| gain | in | dvdd logic | range: low 20 kOhm (0.5 to 50 uA), high 200 kOhm (0.05 to 5 uA) |
| trim[5:0] | in | dvdd logic | trim5 is the sign (0 raises out), trim[4:0] the magnitude |
| rstb | in | dvdd logic | the register's asynchronous reset, active low, from the chip's power-on reset; low while dvdd rises |
| csb | in | dvdd logic | frame select, active low; the register takes the word at its rising edge |
| sclk | in | dvdd logic | serial clock, up to 20 MHz, only inside frames; sdi is sampled at its rising edge |
| sdi | in | dvdd logic | serial data, MSB first |
| sdo | out | dvdd logic | the register's word from before the frame, MSB first, one bit each sclk falling edge; low while csb is high |

The benches feed ibias as the chip's bias block would, from a PMOS mirror on avdd
(benches/biasfix.inc), so that the pin current runs out of headroom while avdd ramps.

The subcircuit is `sadmpd avdd avss dvdd ibias ref pd out en gain trim5 trim4 trim3
trim2 trim1 trim0 rstb csb sclk sdi sdo` in cells/sadmpd.spice. It holds sadmpd_reg, the
trim register on dvdd and avss, and sadmpd_core (cells/sadmpd_core.spice), the analog
channel, whose gain and trim inputs come from the register's select and whose two extra
ports (oa, the output stage's output, and force, the feedback block's input) sadmpd joins.
The benches whose logic does not act instantiate sadmpd_core and drive it from the pins, as
the register passes them after rstb, so that they run without the register's 1740
standard-cell transistors and the stability bench can open the loop at oa; the startup and
serial benches run the whole macro. The channel is off, drawing leakage only, whenever en
is low or dvdd is absent, in either supply order and in both ranges.

## Blocks

| Block | File | Function |
|---|---|---|
| sadmpd_ota | cells/sadmpd_ota.spice | symmetric cascode OTA, PMOS input pair, 30 uA tail, trim inputs on the NMOS mirror inputs, the NMOS cascode's source n6 as the Miller return, a 100 kOhm and 2 pF filter on the cascode gate |
| sadmpd_out | cells/sadmpd_out.spice | class-A PMOS common-source stage, Miller cap_cmim from oa returned to the OTA's n6, power-down clamps |
| sadmpd_bias | cells/sadmpd_bias.spice | cascode bias generator fed by ibias, gated by en_h |
| sadmpd_fb | cells/sadmpd_fb.spice | both feedback networks, 20.0 kOhm with 4.9 pF and 200 kOhm with 1.5 pF, from one 10 kOhm rppd unit, with force switches from oa and sense switches to out, and the input clamp on pd, gated by en_hb |
| sadmpd_trim | cells/sadmpd_trim.spice | 6-bit sign-magnitude current DAC, about 0.44 mV a step at the input; the netlist is written by cells/make_trim.py |
| sadmpd_lvl | cells/sadmpd_lvl.spice | eight 1.2 V to avdd level shifters (en, gain, trim) and the dvdd-valid detector, which releases the channel only after a replica level-shifter bit has resolved |
| sadmpd_reg | rtl/sadmpd_reg.sv; build/reg/sadmpd_reg.spice from `make reg` | the trim register and its serial port on the kit's 1.2 V standard cells (164 cells, 27 flip-flops), with the select between the pins and its word |

The OTA is sized by the gm/ID method of "Design Method for an Ultra Low Power, Low
Offset, Symmetric OTA" (Pérez-Nicoli, Veirano, Rossi-Aicardi and Aguirre, section
II). sizing/tables.py sweeps the kit's sg13_hv models into gm/ID tables, and
sizing/size.py splits the Pelgrom offset among the input pair and the two mirrors,
keeps each mirror's pole at least seven times above unity gain, and predicts the
untrimmed sigma of the netlist as written and of the drawn OTA, whose extracted netlist
holds one instance a finger (the kit draws its length and width spreads once an instance). Because the kit's mismatch constants
are per device, each mirror uses the copy error (1 + 1/K)(g^2 A_VT^2 + A_beta^2) /
(W L) in place of the paper's equation 6. `make size` prints the split, the pole
multiples and the prediction at each corner.

## Production trim

`trim.trim(read)` takes a function that applies a signed code from -31 to +31 at
zero photocurrent and returns out - ref in volts. It reads code 0, searches the
five magnitude bits from the top on the sign of each reading, then reads the code
on the other side of zero and keeps the nearer one. A missing, non-numeric or
non-finite reading raises `TrimError` and the part gets no code. An offset beyond
the range, or a best residual above 250 uV, comes back with `passed` false and the
reason.

```python
from trim import trim

result = trim(lambda code: tester.apply_code_and_read(code))
if result.passed:
    tester.store_code(result.code)
```

The trim and drift benches run this procedure against the transistors: one power-up
a seed, with the code pins stepped inside the run (benches/tester.py).

The same procedure trims through the on-chip register: `trim.through_register(write,
measure, gain=0)` returns a read function that sends each code as one frame (sel = 1, the
range, the sign and the magnitude) and then reads out - ref. The tester then stores the
code as before, or writes its frame at every power-up after rstb.

```python
from trim import frame, through_register, trim

read = through_register(tester.send_frame, tester.read_out_minus_ref)
result = trim(read)
if result.passed:
    tester.store_code(result.code)
    tester.send_frame(frame(result.code))    # the part runs on the trimmed code from now on
```

## Trim register

sadmpd_reg (rtl/sadmpd_reg.sv, synthesisable SystemVerilog) sits in the dvdd domain
between the gain and trim pins and the level shifters; en goes straight to the channel.

| Bit | 7 | 6 | 5 | 4 to 0 |
|---|---|---|---|---|
| Field | sel | gain | sign (1 lowers out, as trim5) | magnitude (as trim[4:0]) |
| After rstb | 0 | 0 | 0 | 00000 |

With sel = 0 the gain and trim pins drive the channel; with sel = 1 the register's gain,
sign and magnitude do. A frame is csb low, eight bits on sdi MSB first, sampled at sclk
rising, and csb high. At csb rising the register takes the shifted word only if exactly
eight sclk rising edges came in the frame; a shorter or longer frame, or one with no edge,
is dropped and the word stays. The bit count saturates at nine, so frames of 24 or 40 bits
are dropped too. The code at the level shifters changes only at csb rising, in one step.
While a frame shifts, sdo sends the word from before the frame, MSB first: bit 7 from csb
falling and each next bit from an sclk falling edge, so every write reads back the previous
word. sdo is low while csb is high. rstb is asynchronous and active low: it clears the word
(sel = 0, so the pins drive the channel) and the frame logic without a clock, and must be
low while dvdd rises. After its release a frame counts its bits from zero.

![serial frames](doc/img/serial_frames.png)

The serial bench on transistors at tt (above): after rstb, with the pins at the low range
and code 0, frame A writes word 245 (sel, gain, sign, magnitude 21: the high range at code
-21) and sdo reads 0, the word after rstb; out - ref moves to the pins' own reading at the
high range and code -21. Frame B of seven bits is dropped, out - ref stays, and sdo reads
the top seven bits of word A. The change of range through the register moves out as the
gain pin does (datasheet, section Range selection): out - ref dips to -41 mV, overshoots to
94.8 mV and is within 0.1% of its final 90.89 mV 2.36 us after csb rises (`signoff sim signoff/sadmpd.toml serial --corner tt` on 0d9b882, register and channel on transistors, sadmpd_ota and sadmpd_out extracted).

Serial timing, from the routed register's timing report at the slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) corners with the 5% derate (flow/report_timing.tcl, build/reg
reports; `make reg` on 21fde91). The port's budget in the SDC is 10 ns of setup and hold for sdi,
sdo valid 20 ns after sclk falling, csb falling 25 ns before the first sclk rising edge and
rising 25 ns after the last falling edge, and 50 ns of csb high between frames.

| Path | Slow | Fast |
|---|---|---|
| sdi setup needed before sclk rising | 0.08 ns | -0.01 ns |
| sdi hold needed after sclk rising | 0.18 ns | 0.13 ns |
| sclk falling to sdo, least to most | 1.24 to 2.10 ns | 0.52 to 0.87 ns |
| csb falling to sdo (bit 7), least to most | 0.90 to 1.09 ns | 0.38 to 0.51 ns |

The register goes through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform
ihp-sg13g2) with flow/config.mk and flow/sadmpd_reg.sdc: sclk at 20 MHz, csb as the update's
clock with a 100 ns period, CORNERS = slow fast, set_timing_derate -early 0.95 -late 1.05.
`make reg` runs it into build/reg and writes the routed gate netlist on the kit's
standard-cell SPICE (flow/write_spice.py, build/reg/sadmpd_reg.spice: 164 cells, 1740
sg13_lv transistors), which the macro's decks include through the configuration's cell
entry. The routed block is 112.7 um by 112.7 um (core 77.3 um by 75.6 um), 164 cells and
820 fill cells (6_final.def of `make reg` on 21fde91). `make reg-png` draws the picture
below from the routed GDS.

![sadmpd_reg](doc/img/layout_sadmpd_reg.png)

| Row | Limit | Figure | Bench |
|---|---|---|---|
| Mismatches of the self-checking bench against its reference model | 0 | 0 | reg |
| Comparisons made by the bench | 256 or more | 38756 | reg |
| Outputs X, Z or not at their reset value after rstb | 0 | 0 | reg_reset |
| Worst setup slack, slow and fast, 5% derate | 0 ns or more | 8.80 ns (slow) | reg_flow |
| Worst hold slack, slow and fast, 5% derate | 0 ns or more | 0.196 ns (fast) | reg_flow |
| Violations left after detailed routing | 0 | 0 | reg_flow |
| Errors of the serial bench on transistors, every corner | 0 | 0 at each of the five corners | serial |

Figures from `signoff run signoff/sadmpd.toml` in CI on a clean clone of beda1d5 (SIGNOFF
PASS), the same as `signoff sim signoff/sadmpd.toml reg reg_reset reg_flow` printed on
0d9b882. In the serial bench at the five corners, out - ref after the frame lay within 27 uV
of the pins' reading at the same range and code (ss_hot; the check allows a quarter step,
90 to 133 uV), the step was 360.9 to 532.6 uV, the high range's transimpedance 178.6 to
223.3 kOhm, and sdo read 0 and then 122 at every corner.

The reg bench (benches/reg_tb.sv in Icarus, run by benches/reg_sim.sh) checks the register
against a reference model in the bench: every 8-bit word written and read back, frames of 0
to 16, 24, 40 and 100 bits, rstb asserted inside and between frames, csb edges at the
timing limits, and sel switching between the pins and the register while the pins move. The
reg_reset bench starts Icarus at time 0 with rstb low and counts every output that is X, Z
or not at its reset value. The reg_flow bench (benches/reg_flow.py) runs the flow in its
own run folder and reads the worst slack and the route's violations from its reports.

## Running it

The project needs these tools, which it does not install:

- `signoff`, the sign-off command. Its last line is the verdict, and only
  SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on
  the pending list.
- ngspice 45 with its shared library (libngspice), and the IHP SG13G2 kit under
  `$PDK_ROOT/ihp-sg13g2`.
- KLayout (the `klayout` command), which draws the two blocks with the kit's PCells.
- OpenVAF (the `openvaf` command), which compiles the Verilog-A model for ngspice.
- Icarus Verilog (`iverilog` and `vvp`), which runs the register's benches.
- Yosys with its slang front end and OpenROAD, under OpenROAD-flow-scripts at
  `$FLOW_HOME`, whose stock flow builds the register on the kit's standard cells.
- Python 3.11 and make. The Python packages (numpy, scipy, pytest and the klayout
  module, and matplotlib for `make plots`) are installed by the make targets.

Two commands do everything on a fresh machine:

```
make signoff    # set-up, gm/ID tables and sizing, the layouts, then the sign-off run of the channel
make test       # set-up, the layouts, then the tests
```

`bash .ci/run` is the CI job: it installs what it needs, runs the tests, builds the
sizing, the six layouts, the model and the register (`make reg`), runs `make rules`, runs
`signoff run` on every configuration in signoff/ (the six drawn blocks' own configurations
on one core each beside the channel's), prints signoff/pending and records the time of every
check, bench and fault (`make ci-time`, into build/signoff/ci-time.txt). While designing, one bench at one
corner runs with `signoff sim signoff/sadmpd.toml BENCH --corner tt`.

CI aims at 30 minutes on 8 cores with one ngspice thread a run. Before the register it took
1000 s (CI on 1567c6b: 436 bench runs, 6724 s of bench CPU). The register adds its flow
(about 80 s, built beside the sizing and the layouts, and again in the reg_flow bench) and
the two benches that run the whole macro, whose every time point costs about five times
the channel's. CI on a clean clone of beda1d5 took 1309 s: 444 bench runs and 8912 s of
bench CPU, of which serial took 2349 s (490 s its longest run), trim 1934 s, startup 1391 s
(298 s its longest, against 105 s on the channel alone), offset 833 s, drift 791 s and
reg_flow 69 s. Every other bench runs sadmpd_core without the register (design notes, the
register's cost in every deck). With all six blocks drawn, CI on a clean clone of 37d94b4
took 1557 s, with SIGNOFF PASS on all seven configurations: the channel's configuration ran
444 bench runs and 10,484 s of bench CPU (trim 2799 s, serial 2423 s with 503 s its longest
run, startup 1382 s, offset 1226 s, drift 823 s), and the six blocks' own configurations,
run beside it on one core each, took 54 s (sadmpd_fb) to 283 s (sadmpd_trim, with its fault)
each. With the Miller capacitor on n6, the cascode gate filter and the input clamp, CI on a
clean clone of c74e220 with an empty HOME took 1652 s, over the 25 minutes aimed at for that
step. The six blocks' configurations ended SIGNOFF PASS and the channel's SIGNOFF OPEN, with
52 of 52 rows met and one listed miss among its seven faults. The channel ran 444 bench
runs and 11,360 s of bench CPU (trim 3121 s, serial 2484 s with 518 s its longest run,
startup 1611 s, offset 1126 s, drift 1062 s); no bench was shortened to bring it under.

| Target | Does |
|---|---|
| `make layout` | draws the six analog blocks into build/gds/, and writes the DAC's extracted netlist without its shorted dummies |
| `make layout-png` | the same, and writes the pictures in doc/img |
| `make rules` | LU.b and wide-metal spacing on every drawn block's GDS |
| `make margins` | each device's smallest VDS - VDSAT over the corners on the schematic, series stacks judged as one device |
| `make model` | compiles model/sadmpd_amp.va into build/model/sadmpd_amp.osdi |
| `make reg` | the register through the stock flow into build/reg (82 s on three cores, on 21fde91), and its netlist on the kit's standard-cell SPICE, build/reg/sadmpd_reg.spice |
| `make reg-png` | the same, and the picture of the routed register in doc/img |
| `make plots` | the datasheet's plots in doc/img, from the last `make signoff` run and the records |
| `make noise-plots` | the noise and psrr benches alone at every corner in both ranges, and their two plots in doc/img |
| `make netlists` | writes cells/sadmpd_trim.spice from cells/make_trim.py |
| `make cases` | writes the generated test inputs in tests/cases |
| `make powerup-seed2`, `make dac-steps`, `make crossings`, `make schematic-rows`, `make yield` | the records above (`make yield` reads the folders of the last `make signoff` run) |

## Model

model/sadmpd_amp.va models the OTA and the output stage as one two-stage amplifier with the
trim DAC (DC gain, dominant pole, an effective second pole and zero, input capacitance,
output limits, offset and offset against code). The model bench fits it at the run's
corner from the channel's own open-loop response, read in the running loop with every load
attached, and from the channel's code table at 27 C. It then closes the model's loop with
cells/sadmpd_fb.spice and compares the closed-loop bandwidth with the transistors'. The
datasheet gives its equations and fitted parameters.

## Planted faults

Each fault is a patch under tests/faults/, applied by signoff to a copy of the project,
whose first lines say that it is a deliberate test bug.

| Fault | Patch | Must fail | Result (`signoff run signoff/sadmpd.toml` on the tree of cdd53b3; AABB from `signoff/sadmpd_ota.toml` on the tree of f027f9c; the DAC's own row from `signoff/sadmpd_trim.toml` on the tree of 1e83d25) |
|---|---|---|---|
| Input pair placed AABB | layout/core.py, rebuilt by make layout | tests/test_centroid.py | caught |
| DAC MSB segments at half width | cells/make_trim.py, cells/sadmpd_trim.spice and layout/trim.py, rebuilt by make layout | trim_range_pos, trim_range_neg; the DAC's own trim_full_scale | caught (8.58 mV at ss_cold, two corners under 10 mV; full scale 9.64 to 10.42% of the tail, every corner under 12%) |
| Miller capacitor a third of its size | cells/sadmpd_out.spice and layout/core.py, rebuilt by make layout | model_ugf | caught (unity-gain frequency 18.6 to 33.3 MHz, every corner over 18 MHz) |
| the same | the same | phase_margin | listed miss: 65.8 deg or more, since the capacitor returns through the OTA's cascode, whose second pole does not move with Cc (signoff/pending) |
| Plain Miller's 3.9 kOhm nulling resistor kept in series with the capacitor | cells/sadmpd_out.spice and layout/core.py, rebuilt by make layout | gain_margin | caught (2.0 to 7.9 dB, every point under 10 dB) |
| The capacitor back on o1, its plain Miller node | cells/sadmpd_out.spice and layout/core.py, rebuilt by make layout | psrr_1m | caught (8.4 to 15.6 dB, every point under 20 dB) |
| The register's frame-length check takes seven bits | rtl/sadmpd_reg.sv | register_bench | caught (failures = 13226; on a patched copy run outside signoff the bench printed 13226 failures of 38669 checks) |
| sclk routed beside pd for 50 um without its shield | the macro's layout script, not written yet | the feedthrough row on the extracted macro | not built yet (signoff/pending) |
| The reset dropped from the register word's lower seven bits | rtl/sadmpd_reg.sv | register_reset, once it reads the word back through sdo | not built yet (signoff/pending) |

## Documents

- doc/datasheet.rst: pins, operating conditions, electrical characteristics in the three
  views, the main curves, power-up and the production trim.

- doc/design_review.rst: the faults found in the plan and after the first landing,
  their fixes and the runs that cover them.
- doc/design_notes.rst: each design failure met on the way, with its cause and fix.
