Design notes
============

Each failure met while the channel was brought up is kept here with its cause and
the fix. The notes up to "Operating points run twice" were written before the OTA and
the output stage were drawn, and their figures are from the schematic; a figure called
final there comes from the CI run of that time (``signoff run signoff/sadmpd.toml``). The
later notes' runs simulate sadmpd_ota and sadmpd_out from their extracted layouts and the
other blocks from their schematics. Unless a note says otherwise a figure comes from
``signoff sim signoff/sadmpd.toml BENCH --corner CORNER`` on the bench and corner named
beside it.

Transimpedance 2% low
---------------------

The first feedback resistor (rppd, 1 um by 76 um) gave 19.60 kOhm at tt, below the
19.8 kOhm of the typical row. The sheet resistance alone predicts 19.76 kOhm, and
the resistor's heads and width bias take the rest. The resistor is now 77.6 um
long, which gives 20.007 kOhm at tt (dc bench, final) and leaves the 22.34 kOhm of
ss_hot inside the every-corner limit.

Phase margin of 53 degrees at ff_hot
------------------------------------

With the Miller nulling resistor at 1.42 kOhm (2 um by 11 um) the resistor only just
exceeded 1/gm_out (1.21 kOhm at ff_hot), so the zero sat far out and the output
pole took the margin. Resizing Cc moved the crossover into the feedback network's
phase dip or towards the other poles and did not help. A 30 um long resistor
(3.5 to 4.4 kOhm, three to four times 1/gm_out) puts the zero in the left half-plane
near 12 MHz. The worst margin is now 63.7 degrees (stb bench, ff_hot, final), and
the worst bandwidth fell from 1.71 to 1.49 MHz (ac bench, ss_hot, 50 uA, final).
The resistor values and 1/gm_out come from operating points of scratch decks that
read device values, outside signoff.

Tail current 7% high
--------------------

With only the PMOS diode of the bias cascoded, the NMOS mirror that feeds it had
2.4 V across it against 0.92 V on its diode and copied 10.6 uA instead of 10, so
the tail ran at 32 uA. The reference is now a stack of two diodes, and the top of
the stack (the ibias pin) is the gate of NMOS cascodes on every mirror. The tail
is 30.2 to 30.5 uA over the five corners and the ibias pin sits two VGS up (2.1 V
at tt, 2.24 V at ss_cold), which the chip's bias block must allow for. These
currents and voltages come from operating points of a scratch deck that reads
device currents, outside signoff.

Operating points that end in NaN
--------------------------------

Seeds 17, 36 and 37 of the offset bench at ss_cold (40 samples), and the ac and
stb benches at 50 uA at ss_cold or ss_hot, failed their operating point through every stepping method with a singular matrix, or with NaN
on every node. pd and the nulling resistor's node reach DC only through rppd, and
the rppd model leaves its valid voltage range on the first full Newton step (its
log warns that the voltage exceeds vmax). Three
measures fix it, none of which moves a result by more than 0.1 uV: a 1 TOhm shunt
on every node (``rshunt`` in the configuration), a nodeset near the working point
in the DC decks, and KLU without the first plain Newton iteration in the ac, stb
and settle decks.

Time step collapse in the trim tester
-------------------------------------

The production trim runs in one transient, with the code pins stepped between
stops. Stepping a pin by altering a DC source's value while the transient is
stopped left a jump that ngspice could not integrate on some seeds: the run ended
with "timestep too small" on the first step after the stop, sometimes after the
fifth code and sometimes after the third. The same code sequence written as
piecewise-linear sources ran clean, so the cause was the jump, not the circuit.
Trapezoidal integration, a tighter truncation tolerance and a lower step ceiling
each moved the failure to other seeds. The tester now drives the pins as external
sources of the shared library. Each step is a 1 ns ramp that starts 10 ns after
the stop, and both corners of the ramp are set as breakpoints. All 60 trim seeds
and 20 drift seeds of the final run went through. The configuration still
carries the tighter truncation tolerance (``trtol=1``) from the first attempt at a
power-up stall, and the fixtures give the bias line 1 pF, as the chip's bias line
has. Both were tried during the same search and kept, and neither changed a
figure that was compared.

A zero-current rppd in the bias
-------------------------------

The first bias generator joined vbn to its diode through a short rppd that carried
no DC current, as a filter against the output sink's Miller kick. The idle and
startup transients stalled at tt and ff_cold during the supply ramp, and the
idle bench ran through at both corners once that resistor was shorted. vbn is now
the diode node itself, and settling (settle bench, 0.64 us at tt, final) shows no
cost.

Operating point at -40 C in the drift bench
-------------------------------------------

The drift bench first took the offset at -40 C and 105 C from fresh operating
points at those temperatures. About one seed in four fell back to ngspice's
transient operating point at -40 C (drift bench, tt, 4 samples), which is a failed run. The bench now sweeps
temperature in a DC analysis from 27 C to each end, in ten steps, so every point
starts from the one before. It also takes the largest change over the whole
sweep rather than at the two ends.

DAC step off target over process
--------------------------------

A DAC unit made as one long device (1.72 um by 7 um) gave 420 uV steps at ff and
452 uV at ss, outside the 430 to 450 uV window (range bench at 27 C, run at tt
and at ss_cold and ff_hot with ``--at temp=27``). The unit source is now a series
column of eight 1.5 um by 1 um segments with the tail's own length, so its
short-channel terms follow the tail. The step came to 438 uV at 27 C on tt, ss
and ff alike in the same runs, before the bias generator was reworked, and is
435 uV at tt (final). Writing each bit's 2^b columns with their own inner nodes
made every factorization about 100 times slower (dc bench at tt, 4 s to 38 s),
so the columns of a bit share their inner nodes. Since the DAC was drawn, every column has its own
inner nodes again, as the layout has them (the four remaining blocks drawn); a 40 us
transient there cost 2% more with them, and the dc comparison above was not repeated. Folding each bit further into one column of 2^b-finger
segments (40 devices instead of 248) made the operating point need ngspice's
transient fallback at ss_cold on nearly every seed of a CI run (offset bench, 40
samples), so the DAC stays at 248 devices. With 248 devices a trim seed takes 30
to 42 s of one core (final).

dvdd-valid detector
-------------------

Three faults were met. With ok taken from the weakly held side of the detector's
latch, the plain operating point failed at every gmin step, because that side sags
and turns the channel off. ok now comes from the side that the set transistor
drives hard. A divider of six diodes for the clear transistor's gate drew only
picoamperes, at gmin's level. Three long diodes are sized for 10 to 50 nA. At low avdd
with dvdd absent the latch could sit in a middle state. One load is now weaker
(8 um long), so the latch powers up with ok low.

Start-up with a stuck output
----------------------------

A channel that never starts (en_h held low inside the level shifters) settles at
once to its stuck output, so a settling time against the run's own final value
would pass it. The startup bench now checks the end of each sequence against the
transfer's own value at 5 uA, 87.5 to 112.5 mV above ref (the transimpedance
limits), prints it as ``final_mv`` for the project's ``startup_final`` row, and
reports a settling time of 1000 us when it misses. With en_h tied low in a copy
of the cells the bench printed final_mv = -1202.9 and settle_us = 1000, and the
startup row failed (startup bench at ss_hot, run against the copy).

Operating points run twice
--------------------------

A ``.op`` card together with ``run`` in the control block made batch ngspice run
the analysis again and dump every node (5.7 MB a log for offset, 11 MB for range
at tt). The offset and range decks now call ``op`` inside the control block
only.

Power-ups that stopped at the bias pin
--------------------------------------

On a second seed draw (``signoff sim signoff/sadmpd.toml trim --corner tt,ss_cold,ff_hot
--samples 24 --seed 2``) three power-ups stopped with "timestep too small, trouble with node
ibias" during the supply ramp, and the startup bench did the same at the fs crossing. The
first attempt gave the level-shifter and detector latches estimated wire loads and fed the
pin from a behavioural source that runs out of headroom near avdd; on the same draw 12 of 72
runs then stopped. A PMOS mirror on avdd in its place (benches/biasfix.inc, the chip's bias
block as the pin meets it) stopped 4 of the first 12 tt seeds, now at the mirror's
reference node, all at 2.37 us.

What moved there was the dvdd-valid detector. At 2.37 us in the trim tester avdd is 1.57 V
and dvdd 0.57 V, and the code latches were still resolving, while the detector had released
ok at dvdd 0.49 V, so en_h was starting the bias and the DAC's magnitude bits stood high for
about 300 ns. A scratch deck of the level shifters alone, in both supply orders at the five
corners, showed the detector releasing at dvdd 0.24 to 0.74 V and the latches resolving at
0.29 to 0.75 V: the detector came first at every corner but one, so R7's promise of code 0
until dvdd is up did not hold during a ramp. The fix is a replica of a level-shifter bit
with a pull-down four times weaker, held unresolved while the detector is clear; ok is the
NOR of the two. ok now rises at least 140 mV of dvdd after the last code latch, at 0.50 to
0.93 V (lvl_order bench at the five corners, rows detector_order and detector_release), and
the four seeds ran through.

With the fix, power-ups still stopped now and then as a latch snapped on the ramp: 3 of
16 tt seeds, and 1 of 16 more with a one-finger mirror (scratch copies of the tester's deck,
run in ngspice outside signoff), and on
the 72 seeds of the second draw 1 (ff_hot sample 20009, at 2.40 us, node bref, with KLU).
The stops were numerical. Each time a 20 ns step had passed over a snap and Newton then
failed at every smaller step (100 iterations a step did not help either), and the same
seeds ran through when anything unrelated changed: the order of the fixture's nodes in the
netlist, Sparse 1.3 against KLU, trapezoidal against Gear integration, or any one block
removed. Resistive and behavioural bias sources stopped the same way. On a third draw (24
seeds a corner, scratch runs to 8 us) KLU with the 20 ns ceiling stopped 3 of 24 at ff_hot,
Sparse 3 of 24, trapezoidal 1 of 24 and the fixture's nodes numbered last 2 of 24, while a
5 ns ceiling stopped none of 48 (ff_hot and tt) with KLU and none of the same 48 with
Sparse. The power-up benches now keep every step on the supply ramp at 5 ns or less: the
trim tester (and with it drift and dac_steps) by breakpoints every 5 ns until 1 us after its
5 us ramp (later by a step callback, and trim and dac_steps on KLU; note on trim seeds of
over a minute), startup and idle by a 5 ns ceiling. Startup and idle solve with KLU; the tester
stays on Sparse, because with KLU the drift bench's temperature sweep met a singular first
step on one seed of CI's 20 (tt sample 13, node xdut.xtrim.n0_1, a DAC node that only the
1 TOhm shunt ties down while its switches are off). No tolerance was changed. The ceiling costs the tester about 33 s of a trim seed (78 s
against 45 s at tt and ff_hot) and startup and idle about a minute a corner.

The runs that cover the fix are ``make powerup-seed2`` (all 72 seeds of the second draw,
recorded in doc/records/powerup_seed2.csv), the startup bench at the crossings
(``make crossings``) and the lvl_order bench in CI.

Untrimmed sigma below its prediction once the OTA was extracted
---------------------------------------------------------------

With sadmpd_ota simulated from its layout, the untrimmed sigma on CI's 40 seeds fell from
1.40 to 1.63 mV on the schematic to 1.03 to 1.16 mV (offset bench at the five corners,
``signoff run signoff/sadmpd.toml`` on 02614e0114f3), and measured over predicted at tt fell
to 0.769, the row's floor. The kit draws its length and width spreads
(3 nm each) once for each device instance, whatever the device's size, while the extracted
netlist lists every finger as an instance of its own: the input pair's two halves are 16
instances each instead of one. The length spread, which the prediction carries for each
device, then averages over the fingers. The sizing script now also predicts the drawn OTA,
one instance a finger (1.27 to 1.45 mV over the corners against 1.31 to 1.55 mV as written),
and offset_norm.py takes the prediction of the netlist that ran, from the run's cells. The
rest of the fall is the spread of a 40-seed estimate (about 11% a sigma): the extracted
netlist draws its instances in another order, so CI's seeds are a new draw. On 200 seeds of
another draw at tt (``signoff sim signoff/sadmpd.toml offset --corner tt --samples 200 --seed
4``, on a04e6f93b8f4 with the drawn prediction) the sigma is 1.49 mV and measured over
predicted 1.10. On CI's draw the row stands at 0.81 (tt). The schematic, whose draw also
moved when the level shifters gained the replica bit, now gives 1.65 to 1.95 mV on the same
seeds, 1.25 of its prediction at tt (``make schematic-rows``).

A code table that took four seconds a code
------------------------------------------

The model bench first read the DAC's offset at each of the 63 codes as a fresh operating
point of the whole channel, with the level shifters in. Every point went through gmin
stepping, about 4 s each, so one 27 C table cost more than four minutes of a CI core. The
table deck now leaves sadmpd_lvl out and drives its avdd-level outputs from one code
source through behavioural sources, so a single DC sweep steps the code and each point
starts from the one before. The level shifters still run in every other bench, and the
trim bench still steps the real pins.

The first sweep stopped short. At the configuration's reltol of 1e-4 (120 uV at 1.2 V)
Newton accepted points up to 65 uV away from a fresh operating point at the same code,
which is a sixth of an LSB. The table deck sets reltol=1e-6 for itself, and code 0 then
reads 7.8 uV against 7.9 uV from a fresh operating point at tt (model bench, tt, 27 C).
Nothing else was changed. The trim tester's transient runs at the configuration's
reltol, and whether that moves its readings by tens of microvolts was not checked.

A second pole that ran off to infinity
--------------------------------------

Around crossover a far second pole and a right-half-plane zero both look like extra lag,
so the least-squares fit can trade one for the other. At ff_hot and 0.5 uA it did: the
second pole went to 7e16 Hz and the zero to the right half-plane at 70 MHz. The fit still
met its 2 degree bar at crossover and the bandwidth error was 1.5%, but above the band
the model's gain stopped falling. With the Miller capacitor cut to a third (the planted
fault's copy, tt, 0.5 uA) the same trade put the model's unity-gain frequency at 430 MHz,
which made that figure useless as a check. The fit now holds the effective second pole
between the bottom of the band and 1.5 times its top. On the unchanged design the bound
moves only the ff_hot 0.5 uA fit, to a 12.4 MHz pole with a 15 MHz left-half-plane zero,
and the bandwidth errors stay at 1.7 to 3.4% over the five corners. The faulted copy's
unity-gain frequency then reads 20.5 to 26.9 MHz at tt, ss_cold and ff_hot, against 6.6
to 14.1 MHz on the design. These figures come from the fit run offline on the model
bench's open-loop data (channel_ac.dat of ``signoff sim signoff/sadmpd.toml model_loop``
at each corner, on the design and on a copy with the fault's patch).

A Miller capacitor a third of its size that the phase margin row does not catch
-------------------------------------------------------------------------------

The planted Miller fault (tests/faults/miller_third.patch) cuts the capacitor from 5.4 to
1.8 pF in the schematic and the layout script. The architecture expected the phase margin
row to catch it, but with the nulling resistor the loop keeps 61.4 degrees at tt and 55.8
degrees at ff_hot (0.5 uA), above the 55 degree limit at every corner (stb bench on the
patched copy, extracted, all five corners). The left-half-plane zero, which is set by the
resistor and moves up with the smaller capacitor, gives back most of the margin that the
higher crossover costs. The design is not changed to make the row catch it. The fault's
phase margin entry stays in the configuration as a listed miss in signoff/pending, and
its second entry, on the model's unity-gain frequency, catches it: 16.8 to 31.3 MHz over
the five corners, four of them above the 18 MHz limit (fault miller_third_model_ugf, CI run
on 912991a).

The model's output referred to avss
-----------------------------------

The first model built its output as a0 times the input difference, referred to avss. To
hold out at the 1.2 V reference it then needed 1.2 V / a0 across its inputs, so every copy
of the yield record read 5.7 uV (tt) to 10 uV (ff_hot, lower a0) below its own fitted
offset. The same operating point sat the first stage's tanh 1.2 V off its centre, which
cut the small-signal gain by 1.4% and moved the bandwidth error at tt from 2.49 to 2.64%.
The model now has an output level vo0 (1.2 V, the channel's reference) at zero input.
Each yield copy reads its own equation within 0.08 uV at tt (``make yield``).

The model's cold operating point
--------------------------------

Started from zero, Newton drives the internal node into one of the output clamp's flat
regions on its first step and cannot get back, so an operating point of many model copies
needed gmin stepping and, at some codes, ngspice's transient fallback. A deck of all 500
yield copies ran past ten minutes, and a DC sweep of the code stepped through
unconverged points. The yield bench now runs 50 copies a deck, sets a nodeset of out at
the reference, moves the first stage's wind-up limit out of the way (it matters only in
a transient), and solves a fresh operating point at each code. records/yield.py holds
every reading to the copy's own equation within 1 uV, so a point left off its solution
stops the record.

The first yield deck also decoded the code into trim pin levels with floor() in
behavioural sources. The magnitude node settled a hair below the whole number, so at
code 1 bit 0 read 0 and every copy sat at its code-0 offset. The yield bench now sets
the six pins from plain sources at each code, and the model bench's code table, which
keeps its behavioural sources for the DC sweep, reads each bit a quarter code up. A user of the model in a larger deck should give out a nodeset too.

Two fault copies that drew their layouts at once
------------------------------------------------

Both Miller fault entries rebuild their copy's layout with ``make layout``, and signoff
runs them side by side. In one CI run (on 381b65f) one build stopped with "No such file
or directory: /tmp/via_stack_code_pre.py" and the fault counted as not caught. The kit's
PCell library writes each preprocessed module to the temp folder under a fixed name and
deletes it after loading, so two KLayout processes starting together removed each other's
file. The two CI runs before it passed by timing alone. The layout targets now give each
KLayout run a temp folder of its own (TMPDIR from mktemp), and three builds started
together all finished.

Leakage of the idle range's switches
------------------------------------

The idle network's top node floats, so whatever its two off switches leak flows through
its resistor into pd and on through the working resistor: in the high range the idle node
is f0, and its leakage reaches out multiplied by 200 kOhm. With the switches' PMOS wells
on avdd, both idle switches together leaked 0.19 nA into the idle node at ff_hot with out
at 2.2 V and the idle node at 1.2 V, 37 uV at out, and a 80 um force PMOS alone leaked
0.23 nA. In the kit's model this current flows from the PMOS well to the drain and grows
with the voltage between them, not with the voltage across the switch. Each PMOS well now
sits on the switch's own terminal on the working side (oa for the force switches, out for
the sense switches), so the idle switch sees only out less the idle node, and the two leak
0.08 nA at ff_hot (0.04 nA at ss_hot), 16 uV at out in the high range. The wells on oa
also take away the body effect and lower the switch's resistance: with a 20 um NMOS beside
it, a 60 um force PMOS gives 180 Ohm at worst (ss_hot), where a 40 um one with a 10 um NMOS
and its well on avdd gave 425 Ohm. These figures come from scratch decks of the
feedback block alone at ff_hot and ss_hot, outside signoff; the dc bench's force-switch
figure (``dc.ron_ohm``) is 62 to 160 Ohm over the five corners
(``signoff sim signoff/sadmpd.toml dc``).

The Miller fault caught once the probe moved to oa
--------------------------------------------------

With the feedback block's sense switch between the network and out, the stb probe moved
from out to the break between the output stage's oa and the force input, as the loop
really runs. The Miller-third copy (tests/faults/miller_third.patch) then gives 54.0 deg
at ff_hot and 0.5 uA, under the 55 deg of phase_margin, where the old probe read 55.8 deg
(``signoff sim signoff/sadmpd.toml stb`` at the five corners, on a copy with the patch
applied and its layout rebuilt). Its phase margin entry is no longer a listed miss. The
second planted fault of the network, the nulling resistor left out
(tests/faults/nulling_shorted.patch), gives 46.4 deg at ff_hot and misses the row at nine
of the ten points (same runs).

The model's operating point in the high range
---------------------------------------------

The model bench's closed model loop fell back to ngspice's transient operating point at
0.05 uA in the high range (``signoff sim signoff/sadmpd.toml model --corner tt``). As in
the cold start of the yield decks, Newton's first step put the model's output in a flat
part of its clamp. The model decks now set a nodeset of pd, oa and out at the 1.2 V
reference, and every point runs through.

Trim seeds of over a minute
---------------------------

Once the power-up benches kept their steps at 5 ns on the supply ramp, a trim seed took 68 s
of a core at tt, 72 to 78 s at ss_cold and 63 to 64 s at ff_hot (``signoff sim
signoff/sadmpd.toml trim --corner CORNER --samples 2 --at temp=27 -j 2``, the run time of
each run folder), about twice the 30 to 42 s given in the note on the DAC step above. We
split one seed (tt, sample 1) by taking ngspice's ``rusage`` at every stop of the tester, in
a scratch script that drives the tester on that run's netlist outside signoff. Device
evaluation took 47 of the 61 s of analysis, so the time follows the Newton iterations, and
more than half of those went into the first 6 us. The seconds below are the script's CPU
time, which varies by about a tenth from run to run on the shared machine.

=============================================  ================================  ===============================
Phase                                          Before: points, iterations, time  After: points, iterations, time
=============================================  ================================  ===============================
Ramp and the microsecond after it (0 to 6 us)  5615, 13765, 36.5 s               1568, 5310, 11.7 s
Rest of the power-up                           1205, 2410, 6.4 s (to 30 us)      205, 410, 0.9 s (to 10 us)
First reading, code 0                          214, 428, 1.0 s (4 us)            114, 228, 1.1 s (2 us)
Six code steps                                 2342, 6993, 17.2 s (4 us each)    1742, 5793, 12.7 s (2 us each)
Whole seed                                     9376, 23596, 62.0 s               3629, 11741, 27.2 s
=============================================  ================================  ===============================

These runs were made on the channel as it stood before the second gain range (commit
93c76ef); the trim bench on the present channel is timed in CI (``make ci-time``).

The breakpoints every 5 ns were the main cost. At each breakpoint ngspice drops to first
order and cuts the next step to a tenth of the last one, so the 6 us took four to five
points every 5 ns instead of one. The shared library can shorten any step that ngspice
proposes through the sync callback of ``ngSpice_Init_Sync``, and the tester now uses it to
cap every step at 5 ns until 1 us after the ramp, with no breakpoints there. The ceiling,
the 5 us ramp, the breakpoints of the pin steps and every tolerance are unchanged (the
longest step before 6 us was 5 ns on each seed checked).

The waits were longer than the channel needs. With 8 us a code and 30 us of power-up on
samples 1 and 2 at tt, ss_cold and ff_hot (27 C, the same scratch script), out was within
0.012 uV of its final value 1.5 us after the largest step (16 codes, about 6 mV, at
ss_cold), and the power-up value at 8 us matched the one at 30 us within 0.001 uV on all
six seeds (en_h rose at 2.5 us at ff_hot and at 4.05 us at ss_cold). The tester now waits
10 us for the power-up and 2 us a code, which the DAC step bench already used.

The trim and DAC step benches solve with KLU, which cut the factor and solve time of the
tt seed from 4.0 to 2.4 s with the other changes in. The drift bench keeps Sparse 1.3 for its temperature
sweeps (power-ups that stopped at the bias pin, above). Saving only the vectors that the
tester reads changed nothing measurable, because the matrix load dominates, so it was
left out.

=======  ==========================  =========================
Corner   Before, samples 1 and 2     After, samples 1 and 2
=======  ==========================  =========================
tt       68.3 s, 68.0 s              24.7 s, 22.8 s
ss_cold  78.0 s, 71.8 s              25.7 s, 24.1 s
ff_hot   64.2 s, 63.1 s              24.3 s, 23.0 s
=======  ==========================  =========================

The six seeds printed the same untrimmed offset, code and residual before and after, to the
printed 0.001 uV. On the second draw (``make powerup-seed2 JOBS=2``) all 72 seeds powered up
and trimmed with no stop, each with the code of the recorded run, and their untrimmed and
trimmed offsets agreed with the record within 0.001 uV (worst residual 216.2 uV at tt,
217.8 uV at ss_cold and 215.4 uV at ff_hot). Those seeds took 22 to 27 s each. The drift
bench at tt (``--samples 2``) printed the same drift as before, 0.0814 and 0.1920 mV, in 33 s
a seed against 63 s, and the DAC step bench at ff_hot (samples 1 and 2 of its
configuration) read every code within 0.0006 uV of the step record.

An offset shift of the high range that comes from the node shunts
-----------------------------------------------------------------

The trim bench reads out - ref in the high range with the low range's code after each
seed's trim. On every seed the reading sat about 11 uV away from the low range's (tt and
ff_hot, ``signoff sim signoff/sadmpd.toml trim --samples 2 --at temp=27``), and waiting 30 us
instead of 10 us after the range change moved nothing. The offset bench without mismatch
showed the same step, 9.4 uV in the low range and 20.3 uV in the high range at tt, that is
about 60 pA leaving pd, which the high range's 200 kOhm turns into 11 uV more than the low
range's 20 kOhm. With the configuration's node shunt raised from 1 TOhm to 100 TOhm for one
run the two ranges agreed within 0.1 uV (7.41 and 7.53 uV), so the current is the 1.2 pA
that each 1 TOhm shunt draws from the nodes of the two networks near 1.2 V, not the
circuit. The shunt stays, since it is what lets the rppd operating points converge (note
above, operating points that end in NaN), and the high range's figures carry this shift
of about 11 uV. The junction leakage of the idle switches, which the shift would hide at
105 C, is given in the note on the idle range's switches.

An empty frame that joined the frames beside it
-----------------------------------------------

The trim register marks a new frame without a counter reset on csb: each sclk edge keeps a
copy of a frame flag that csb rising changes, and a copy that differs marks the first edge
of a frame. In the first RTL csb rising toggled the flag. A frame with no sclk edge then
toggled it back to the copy that the edges held, so the frames on either side of it
counted as one: an eight-bit frame after an empty one was dropped, and two four-bit frames
around an empty one were taken as a word. The reg bench, whose frames of 0 to 16 bits
include empty ones, printed failures = 461. csb rising now sets the flag to the inverse of
the rising edges' copy, which an empty frame leaves where it was, and the bench prints
failures = 0 over 38756 checks.

The register's cost in every deck
---------------------------------

The register's netlist from the flow has 1740 sg13_lv transistors (164 cells), against the
channel's 414 devices, and the kit's PSP model dominates the matrix load. The dc bench's
run at tt (copies of the run folder of ``signoff sim signoff/sadmpd.toml dc --corner tt``
on the tree committed as f2f4202, sadmpd_ota and sadmpd_out extracted, gain 0, one ngspice
thread) took 5.5 s on sadmpd_core and 28.8 s with the macro in its place, rstb held low
and the serial pins idle; the same ratio holds for every time point of a transient. One
trim seed (tt, sample 1 of the trim bench, the same tester) took 36.4 s on sadmpd_core; on
the macro it had not finished after 3157 s, when it was stopped; why it runs so much
longer than the dc run's ratio was not looked into, since no bench runs the tester on the
macro. The dc run's out agreed within 0.001 uV at every point of its sweep, so the decks
whose logic does not act keep sadmpd_core, driven from the pins as the register passes
them after rstb. The deck copies for the macro's timing were made in a scratch folder from
the run folders of ``signoff sim`` and are not kept.

The serial bench's time
-----------------------

The first serial bench sent three frames: word 181 (the low range at code -21), a
seven-bit frame and word 202 (the high range at code +10). It ran 705 s at tt with the
configuration's truncation tolerance (trtol=1), and ``signoff sim`` took 853 s over the
same deck on f2f4202 while other runs shared the machine. In a copy of the deck cut after
the first frame and its settling (5.3 us), the time points were 5 per 100 ns while the
channel settles and about 4700 on the 430 ns of the frame, where every sclk edge switches
the register's clock tree and flip-flops. With trtol=7, ngspice's own default, the cut
copy took 183 s against 277 s and its figures moved by 0.3 uV or less, but the whole deck
at tt then stopped in the seven-bit frame with "timestep too small, trouble with node
rstb" at 5.575 us: rstb is held high through its 1 kOhm pin resistor there, and the clock
tree's edges couple into the reset inputs on it. A reltol of 1e-3 took 159 s on the cut
copy but loosens every node's Newton tolerance. Neither was kept; the deck runs on the
configuration's options.

Five runs of 705 to 853 s would have added about an hour of CPU to CI, so the bench now
sends two frames. Word 245 sets sel, the high range and code -21 at once, and the
seven-bit frame follows it. The third frame's word was the complement of the first in bits
6 to 0, which puts every register output at both levels, but it adds no pair of swapped
wires that the first word misses (a pair differs in a word exactly when it differs in its
complement), and the pins' phases already put every output of the select at both levels.
The two-frame deck took 570 s at tt (``signoff sim`` on 0d9b882, with one other run on the
machine) against 853 s for three frames under a similar load, with errors 0, the step at
434.9 uV against 435.05 uV, and the high range's transimpedance at 200.05 kOhm against
200.03 kOhm.

The start-up bench on the macro
-------------------------------

The start-up bench ran 510 s at tt on the macro, against 105 s at most a corner on the
channel alone in the CI run on 1567c6b. Its 5 ns step ceiling, there for the latches that
snap on the supply ramps (note above, power-ups that stopped at the bias pin), held over
all 77 us of its two runs. The ceiling is now 20 ns, and three pulse sources that drive
nothing set a breakpoint every 5 ns from the start of each supply ramp to 0.2 us after its
end, which keeps every step on a ramp at 5 ns or less. A scratch copy of the tt run folder
took 253 s with 7544 time points against the 15,400 or more of the ceiling, and printed
the same final values (100.0077 mV and 0.03262 uA) and a settling time of 2.348 us against
2.355 us: the settling time is read at a time point, now 20 ns or less apart after the
ramps, against a limit of 20 us.

The clock tree on the register's data nets
------------------------------------------

csb clocks the register's update and is also data to the frame logic and sdo. Left to find
the clock roots itself, the flow's tree builder followed csb into the logic and buffered
data nets as clock trees. flow/config.mk now names the two clock nets, sclk and csb, to
the tree builder (CTS_ARGS with -clk_nets), and the repair after the tree runs against the
constraints read again with the clocks propagated (flow/post_cts.tcl), as ``signoff help
closing`` lists for the stock flow.

The flow under a parallel build
-------------------------------

CI builds the sizing, the layouts, the model and the register side by side (make -j 4
build). Its first run on a clean clone stopped in the flow at once: "No rule to make target
2_1_floorplan.sdc". The stock flow's Makefile took the caller's job server from MAKEFLAGS
and started a stage before the one that writes its input. flow/run.sh now runs the flow's
make without the caller's make flags, and ``make -j 4 reg`` then wrote the same netlist,
byte for byte, as a plain ``make reg``.

A register that the sign-off run could not place
------------------------------------------------

The configuration first listed sadmpd_reg with an empty schematic and the flow's netlist
under its netlist key. ``signoff sim`` took that and ran the serial and startup benches, but
the CI run on a clean clone of a4612cd stopped every row of those two benches with
"sadmpd_reg has no schematic". The cell now names build/reg/sadmpd_reg.spice, written by
``make reg``, as its schematic, and the next CI run (beda1d5) ran both benches at the five
corners and passed.


The four remaining blocks drawn
-------------------------------

From here on the channel's runs simulate all six analog blocks from their extracted
layouts. layout/sheet.py now holds the drawing helpers that layout/core.py had, and each
block has its own script (fb.py, bias.py, trim.py, lvl.py). The failures met while drawing
them follow, each with its cause and fix. The DRC and LVS verdicts are those of ``signoff
run signoff/CELL.toml --only drc,lvs`` on the block's configuration.

*Feedback block.* Two V2.b errors. The f0 track from the NMOS switches reached the f0
trunk 0.25 um from the resistor's track via, and a two-column via on the trunk overlapped
the trunk's own via, which left 0.06 um and 0.015 um between vias. The NMOS row's tracks
were reordered so that f0 lands 0.85 um away, and the trunk got one extra via to the side
of the arriving track on a 1.1 um Metal3 trunk. Signoff extracts capacitance only, so the
block's DC rows cannot see wiring resistance. A side configuration outside the project with
parasitics "rc" showed that the first draft sensed out on the shared f0 trunk: Rf0 came out
70 Ohm high (20.07 kOhm at tt), the range ratio 0.26 to 0.33% off 10, and the force switch
path at 143 to 194 Ohm. Force and sense now leave each network's end head on separate
tracks, so the sense wire carries no current, and the pd port sits at Rf0's head. With that
layout the same side run gave 20.018 kOhm at tt, a ratio 0.047 to 0.058% off and a force
path of 90 to 199 Ohm (ss_hot). The ratio bench itself first read Ron 0.2 Ohm apart between
runs, because the configuration's reltol of 1e-4 is loose against a switch drop of a few
millivolts on 1.7 V nodes; the deck sets reltol=1e-7 inside its own control block.

*Bias generator.* A trunk with pieces at one height only was a single 0.3 um Metal3 pad
(M3.d, minimum area); trunks shorter than 1 um are now drawn 1 um long. To interdigitate the
reference diode xmr with its copies, each is drawn in 2 um fingers. The sink of the output
stage (xms, 10 um fingers) copies vbn from that diode, so the narrow-width threshold shift of
the 2 um fingers, which xms does not share, moved the sink by up to 2.7% from the schematic
(98.3 uA against 101.1 uA at ss_cold, bias_block bench). A scratch schematic with xmr split
the same way gave 98.337 uA, the extracted figure, so the shift is the device geometry and
not the wiring. It stays, inside the block's 90 to 110 uA row.

*Level shifters.* The level-shifter netlist had carried estimated loads on its latch nodes
and on ok; they are gone now that extraction supplies the wiring. Without them the detector's
margin on the schematic rose from 140.0 to 147.9 mV at ff_cold, and the extracted block
gives 166.8 mV there (lvl_order bench on signoff/sadmpd_lvl.toml). Four drawing faults: a
reused variable name overwrote the yb port's label (LVS found the _hb ports unlabelled); the
0.3 um PMOS loads left strip and via pad under the Metal1 minimum area (M1.d), so their stubs
now run 0.15 um past the track; a 0.45 um gate reached by a trunk straight above it left
a Metal2 piece under the minimum area (M2.d), so each short gate's via gets a 0.6 um pad;
and the ntap1 PCell spaced its contacts 0.15 um apart in 5.4 um side bars (Cnt.b), which a
ring 0.1 um taller cleared.

*Trim DAC.* pmosHV's w is the width over all fingers, so w=1.5u with ng=8 first gave 0.19 um
fingers; a unit is now w=12u ng=8 with its inner strips left open, which Magic extracts as
eight series segments. The array is about 50 um tall, so with only a ring its middle rows lay
more than 20 um from an ntap (LU.a); every row now has an ntap bar under it, which also takes
the unit sources on Metal1. The cascodes' ntap ring first stood with its own bottom bar on
the array ring's top bar, which stacked two PCells' contacts out of step (CntB.a1, CntB.b,
CntB.b2); it is now drawn open at the bottom. The steering's ptap ring sat 0.09 um from the
array's well against the 0.62 um of NW.f1 and was moved up by 2.2 um. A single via on iup and
idn each left Metal2 pads under the minimum area, so both tracks run out over the ptap ring
to where the level above will join them.

The DAC's columns used to share their inner nodes within a bit. A drawn column is one series
stack whose inner diffusions are its own, and the columns of a bit are spread over the array,
so cells/make_trim.py now gives every column its own inner nodes, as the layout has them.
The sizes and the 248 segments are unchanged. A transient of the DAC, the bias generator and
the OTA over 40 us took 60.7 s with the columns' own nodes against 59.3 s with shared ones.

Magic keeps the DAC's 256 dummy segments (the ring of dummy units and the four spare places
in the array), with every terminal on avdd, in the extracted netlist. That doubles the
devices that every channel run evaluates for the DAC: a trim seed at tt took 47 to 54 s with
them against 30 to 31 s without them and 32 to 33 s on the DAC's schematic (two seeds each,
``signoff sim ... trim --corner tt --samples 2``). A shorted dummy carries no current and its
wiring capacitance is kept, so ``make layout`` writes Magic's netlist without them
(layout/without_dummies.py), and the channel's configuration names that file as the DAC's
extracted netlist; signoff's pex check matches it against the schematic. The block's own
configuration still simulates Magic's netlist as it is.

The serial bench stopped on the register once the level shifters were drawn
---------------------------------------------------------------------------

The first full run with the six blocks extracted (``signoff run signoff/sadmpd.toml`` on
the tree committed as fc018d7) stopped the serial bench at tt with "timestep too small" at
the register's node _058_, 6.125 us into the run, on the seventh sclk rising edge of the
first frame. The other four corners passed, as all five had with the level shifters'
schematic. Three runs at tt, side by side, each changed one thing: the default sparse solver
in place of KLU passed (703 s), the level shifters' schematic in place of their layout passed
(528 s), and the register's netlist with the routed wiring of each net passed (562 s). The
stop was therefore numerical and not the circuit, but the register's netlist had carried no
wiring at all, so its gate nodes held only device capacitance, down to a fraction of a
femtofarad. flow/write_spice.py now reads the flow's SPEF (6_final.spef) and gives each of
the 168 routed nets its total wiring capacitance to VSS, 0.09 to 14.5 fF, and the serial and
startup benches run on that netlist.

With the wiring the serial bench then stopped at ss_cold instead, on an sclk rising edge of
the second frame (9.875 us, node sdo), and with the default solver at ss_cold on the seventh
edge of the first frame (node falls_0_), while the startup bench passed at all five corners.
Every stop came on the first step after an sclk rising edge, with the step cut to 2.5e-20 s,
an eighth of the minimum step, and the last time point written lay one rounding error below
the edge's nominal time (6.1249999999999998e-06 s for 6.125 us). The pulse sources work out
each edge from their delay and period, so an edge can be placed twice a rounding error apart,
and the step between the two is below the minimum. sclk is now written out edge by edge as a
piecewise-linear source in each frame, as sdi already was, with the same times, and the bench
passed at all five corners (errors 0, 494 to 558 s a run, ``signoff sim signoff/sadmpd.toml
serial``). The crossings record runs the serial bench as well. The cause is inferred from the
stops and the time points; ngspice's source was not read.

The model's operating point on the schematic's fit
--------------------------------------------------

``make schematic-rows`` on dbe9e1c met every row, but the model bench's run at ss_cold,
27 C and 0.5 uA failed: the model deck (the Verilog-A amplifier fitted at that corner in the
channel's place, with the feedback block's netlist) found its operating point only through
ngspice's transient fallback, after gmin and source stepping had failed, and the bench
counts that as a failed run. The same deck with only the fitted DC gain changed found its
operating point by gmin stepping at a0 = 2.00e5 and at 2.43e5, the extracted run's fit at
that corner, and failed at the schematic's 2.46e5, with the nodeset on pd, oa and out in
place and also with f0 and f1 added to it (scratch runs of the run folder's deck). Even the
passing decks need gmin stepping. The nodeset put pd at the reference, so the model's input
started at its fitted offset alone (8.1 uV), and a0 times that drove the first stage 2 V up,
which put out in its upper clamp, where the loop has no gain for Newton to follow. The model
decks now start pd at 1.2 V plus the fitted offset, which puts the input at zero. The failing
deck then found its operating point at once, as did every deck of a0 from 1e5 to 5e5 with vos
of -20, 8 and 30 uV, and ``signoff sim signoff/sadmpd.toml model --schematic --corner
ss_cold`` met model_bandwidth_27c and model_dac_fit at every point with no gmin stepping in
any model deck's log. model_loop printed the same figures as before at the five corners.

Supply rejection at 1 MHz and the cascode return
------------------------------------------------

With plain Miller compensation the channel passed avdd ripple above the loop's bandwidth
almost whole: 9.1 dB at 1 MHz in the low range and 1.1 dB in the high range at ss_hot.
Cc tied o1 to oa there, so the output PMOS acted as a diode and oa followed avdd. The
capacitor now returns to n6, the source of the OTA's NMOS cascode xm6c, whose gate bias is
a diode on avss. Its current still reaches o1 through the cascode, and oa is held on n6.
The three attempts, each a run of ``signoff sim signoff/sadmpd.toml BENCH --schematic`` at
the corners named, follow.

*First attempt: Cc and its 3.9 kOhm nulling resistor moved to n6, sizes unchanged.* The
gain margin at tt was 4.2 and 6.9 dB in the low range (0.5 and 50 uA), against the new
10 dB row. The loop gain levelled off at -4 to -5 dB from 10 to 50 MHz before it fell. Above
1 / (Rz Cc), about 7.5 MHz, the Miller branch looks like Rz alone, so the first stage's
gain to oa stops falling at gm1 Rz (about 1.15) times the feedback factor. In the indirect
form the capacitor's current already enters a low-impedance node, so there is no
feedforward zero for Rz to cancel.

*Second attempt: Rz cut to one square (about 260 Ohm) and then left out.* With 260 Ohm the
gain margin was 15.1 dB or more and the phase margin 64.2 deg or more at the five corners.
Without the resistor the gain margin rose to 16.7 dB or more and the phase margin was 63.4
deg at worst (ff_hot, high range), so Rz was left out. Rejection at 1 MHz was 36.4 dB in
the low range and 27.9 dB in the high range at ss_hot. The noise bench then failed at
ff_hot, 301 uV rms in the low range and 390 uV rms in the high range against 200 and 350.
ngspice's noise summary put the bias generator's vbnc devices (xmp3, xmpb, xmnc) on top.
Above the loop's bandwidth oa follows n6, and n6 follows the cascode gate, so the gate's
noise reaches out. The same path carried avdd: in the high range at ss_hot and 1 MHz,
vbnc moved by 0.027 V a volt of avdd and n6 by 0.033 V (a scratch copy of the run's deck
that saved the inner nodes). A PMOS cascode on the vbnc current source (xmp3) in a scratch
copy raised the 1 MHz figure only to 28.6 dB, so it was not kept.

*Third attempt: a low-pass filter on the cascode gate.* sadmpd_ota takes vbnc through
100 kOhm (ten of the feedback block's 10 kOhm rppd units) with 2 pF of cap_cmim to avss,
a pole near 800 kHz. Scratch copies with ideal parts of 100 kOhm and 2 pF, 200 kOhm and
5 pF, 500 kOhm and 2 pF and 1 MOhm and 1 pF gave 138 to 142 uV rms and 242 to 246 uV rms
at ff_hot, so the smallest was kept. On the schematic of f027f9c (stb, psrr and noise at
the five corners, noise at ff_hot) the noise is 141.8 and 248.1 uV rms at ff_hot, the gain margin 18.3 dB or more in the low range and
28.5 dB or more in the high range, the phase margin 68.6 and 63.3 deg at worst (ff_hot),
and the rejection at 1 MHz 37.9 to 43.1 dB in the low range and 28.1 to 31.0 dB in the
high range, the five corners at zero and full-scale current. At 10 kHz it rose from 56 to
78 dB or more, because oa no longer follows avdd through the output PMOS at all. The aim of
30 dB in the high range is reached at ss_cold only (ff_hot 28.1 dB). The settling bench
gave 0.81 us at ss_hot and 0.80 us at ff_hot before the filter went in. The extracted
figures are in the datasheet.

*Planted faults.* Without a nulling resistor the fault nulling_shorted has nothing to
short, so it is replaced by the slip that the new network invites: plain Miller's 3.9 kOhm
resistor kept in series with the capacitor (tests/faults/series_resistor_kept.patch),
aimed at gain_margin (4.2 dB at tt on the schematic). The fix itself is undone by
tests/faults/miller_plain.patch, the capacitor back on o1, aimed at psrr_1m (8.5 dB in the
low range and 0 dB in the high range at ss_hot on the schematic). The Miller capacitor at a
third of its size now gives 64.5 to 69.3 deg of phase margin (stb at tt, ff_cold and ff_hot
on scratch copies of the schematic), because the indirect form sets the second pole by the
output stage and the cascode rather than by Cc. It is no longer caught by phase_margin and
stays a listed miss in signoff/pending. The model's unity-gain row still catches it.
All three patched layouts pass DRC and LVS (``signoff run signoff/sadmpd_out.toml`` on a
patched copy each).

The input clamp
---------------

With the high range clipped at 50 uA, the photocurrent pulled pd 0.8 to 1.2 V below avss,
where the idle switches' junctions conducted into the substrate next to the input pair.
sadmpd_fb now holds an NMOS clamp (xmc) from a drain fed through a PMOS (xmcp, gate
en_hb) to pd, with its gate on ref. About 35 to 40 uA leave through it while clipped,
what Rf1 cannot return from out at the rail. At ss_cold the NMOS is still in weak
inversion at that current with its source 0.4 V above its bulk, so only width raises the
level. At 40 uA in a scratch deck, 20 um held pd at 0.35 V, 40 um at 0.38 V, 60 um at
0.40 V and 80 um at 0.41 V, and 60 um was kept (28 fF on pd at ref). Its gate on ref
rather than on avss keeps it from conducting from avdd in power-down, when light pulls pd
below avss. The clamp's drain is a port of the block, so its own bench reads the leakage
that reaches pd with pd held at ref. The reading (3.0 to 5.5 pA at the five corners,
extracted, ``signoff run signoff/sadmpd_fb.toml`` on the tree of f027f9c) is mostly the
simulator's 1 TOhm shunt on the drain node.

The first full run with the clamp lost every model row at tt, ff_cold and the 27 C fits.
The model bench's transistor deck found its operating point only through the transient
fallback, after gmin and source stepping had failed with a singular matrix inside the
feedback block. The deck also holds a copy of the feedback block alone, with its force
input and pd held at 1.2 V, to read the network's impedance. That copy's clamp had its
gate on the channel's ref, so while Newton moved ref the copy's 60 um clamp drove current
between avdd and the held pd. With the copy's clamp gate on its own pd the deck found its
operating point directly at tt and ff_cold, and removing either the copy or the clamp in a
scratch copy of the deck did the same. The clamp carries no part of the impedance that the
copy reads.

A trim seed that stopped on the schematic
-----------------------------------------

``make schematic-rows`` on cdd53b3 met every row it measured, but one of the 60 trim seeds,
tt sample 7, stopped 3.05 us into the tester's supply ramp with "timestep too small,
trouble with node bref", the reference of the bench's bias mirror. That is the kind of stop
described under power-ups that stopped at the bias pin, which the 5 ns steps on the ramp
had cleared on every draw since. The stop is repeatable: benches/trim_bench.py, run by hand
on the record's folder, stopped at the same time. Taking either the input clamp or the
cascode gate filter out of the seed's netlist let it run through, but each removal also
changes the order in which the instances draw their mismatch, so those runs were other
parts and do not locate the cause. The extracted channel's 60 seeds in the sign-off run on
the tree of cdd53b3 and the 28 trim seeds of ``make crossings`` ran through. The cause is
not found, and the seed stays in the record as a stopped run.

The offset rows after the cascode gate moved
--------------------------------------------

The first full run with the new OTA (``signoff run signoff/sadmpd.toml`` on f027f9c) gave
untrimmed_sigma and sigma_prediction no value: offset_norm.py refused a prediction older
than cells/sadmpd_ota.spice, because ``make size`` had not been run again after the OTA
changed. Run by hand, sizing/size.py then stopped on its own role check, which still
expected the cascodes' gates on vbnc. The check now expects vbncf, its test case
(tests/cases/sizing_ota.spice) carries the filter, and CI builds the prediction in ``make
build`` as before. The rerun on cdd53b3 measured both rows (1.46 to 1.68 mV, 1.167 at tt).

CI time with the new compensation
---------------------------------

CI on a clean clone of c74e220 took 1652 s, against 1557 s before this step and the 25
minutes it aimed at. The channel's bench CPU rose from 10,484 s to 11,360 s, most of it in
startup (1382 to 1611 s), trim (2799 to 3121 s) and serial. Copies of the tt startup deck
with the clamp or the filter taken out ran as long as the full deck (303 to 306 s, three at
once), so neither part is the cause, and the cause was not found. No bench was shortened,
and the time stays over the aim.
