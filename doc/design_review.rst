Design review
=============

The plan of sadmpd was reviewed before any netlist was written. The reviewers had
only the specification and the plan, worked concrete cases by hand, and reported
faults they could show. A second reading of the plan added one more case (S1).
Each finding is listed below with the case that fails, how serious it is, the fix,
the test or run that now covers it, and its state. "Schematic" means the
transistor netlists in cells/, simulated by the named bench through ``signoff``. The figures in the
State column of this first table come from the CI run ``signoff run signoff/sadmpd.toml`` of
the first landing, on the schematic, except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - ref on the input that raises o1 and pd on the other. With the inverting
       output stage a rise on pd then raises out and pulls pd further up, so
       the loop is positive. An operating point, DC sweep or AC run still
       converges on the balance point and hides it.
     - Blocks every row
     - pd and the feedback network go to inp (the gate whose NMOS mirror sinks
       directly from o1), ref to inn, and current into iup raises out.
     - Sign of ``dc.gain_kohm``, ``stb`` at five corners, the ``startup``
       transient
     - Fixed. gain_kohm is +20.007 at tt, and stb shows a negative loop at five corners
   * - R2
     - The phase budget left out the Miller right-half-plane zero
       (gm_out / Cc at 22 to 26 MHz, on top of the output pole) and the mirror
       poles, which put the margin at 51 to 54 degrees instead of 62.
     - Blocks phase_margin
     - An rppd nulling resistor above 1/gm_out at every corner is part of
       sadmpd_out, the mirror poles sit 7 times above unity gain, and the
       budget lists every pole and zero.
     - ``stb`` at five corners and both currents, with the OTA and output stage
       extracted since they were drawn
     - Fixed. Worst 63.7 degrees (ff_hot) on the schematic at the first landing, and
       64.5 degrees (ff_hot) with the OTA and output stage extracted (CI run on e1b26a6).
       Since Cc returns through the OTA's cascode (T1) the right-half-plane zero is gone
       and the nulling resistor with it
   * - R3
     - A sign-only binary search ends on the last code short of zero. With a
       0.44 mV step and +1.30 mV offset it stops at -2 with 420 uV left where
       -3 leaves 20 uV, and an offset beyond the range was returned as trimmed.
     - Blocks trimmed_offset
     - The procedure also reads the code past zero and keeps the nearer one,
       and it reports a failing trim when the end code has not crossed zero or
       the best residual exceeds 250 uV.
     - tests/test_trim.py (nearer code past zero, both orders, beyond range,
       missing and garbled readings), the ``trim`` bench
     - Fixed
   * - R4
     - The paper's equation 6 with per-device mismatch constants is low by
       sqrt(K(K+1)). At K = 2 the prediction would be 1.36 mV against a true
       2.25 mV.
     - Blocks sigma_prediction
     - The sizing script uses the mirror copy-error term derived for
       per-device constants, and K = 1.
     - tests/test_sizing.py (hand-computed term), the ``offset`` bench's
       ``offset_norm``
     - Fixed. Measured over predicted sigma is 1.05 to 1.07 at five corners, 40 seeds
   * - R5
     - A dc deck that reads device operating points fails on extracted
       netlists, where devices are renumbered, and takes the gain and INL
       figures with it.
     - Blocks three rows after layout
     - Benches read node voltages and source currents only. Saturation
       margins are printed by ``make margins`` on the schematic.
     - Every deck in benches/
     - Fixed
   * - R6
     - With en low o1 floats and the out pull-down drags it down through the
       Miller capacitor, so the output PMOS turns on hard into the pull-down.
     - Blocks power-down
     - sadmpd_out pulls o1 to avdd in power-down.
     - ``idle.ipd_ua`` at 50 uA photocurrent (project goal 1 uA)
     - Fixed. ipd_ua is 0.059 uA at most over five corners
   * - R7
     - With avdd up and dvdd absent every level-shifter latch settles on its
       own imbalance and can enable the channel with a random code, and a
       later loss of dvdd keeps the last state.
     - Blocks a defined off state
     - A dvdd-valid detector in the avdd domain holds en_h low and the code at
       0 until dvdd is up.
     - ``startup.off_iavdd_ua`` in both supply orders (project goal)
     - Fixed. off_iavdd_ua is 0.060 uA at most over five corners
   * - R8
     - A 20.15 kOhm feedback resistor reaches 22.5 kOhm at ss_hot (wcs sheet
       and 105 C) and fails the every-corner transimpedance row.
     - Thin margin
     - Rf is drawn to 20.0 kOhm with its heads, within 19.8 to 20.1 kOhm.
     - ``dc.gain_kohm`` at five corners
     - Fixed. 20.007 kOhm at tt, 22.34 at ss_hot, 17.85 at ff_cold
   * - R9
     - A fresh power-up for every trim reading, offset at five corners and
       faults at every corner come to about 870 transients, beyond the
       30-minute CI aim.
     - CI time at risk
     - One power-up a seed with the code stepped inside the run (ngspice as a
       shared library), .op only where every latch is forced, and
       ``make ci-time`` records the bench times.
     - ``make ci-time`` in every CI run
     - Fixed. 325 bench runs took 4121 s of CPU and the whole CI job 562 s on 8 cores. A trim seed takes 30 to 42 s, more than the 15 s that the plan allowed, which the 30-minute aim still absorbs
   * - R10
     - The budget claimed a step error of 1.08 LSB at every code, which the
       midscale step (sqrt(31) units of error) does not meet.
     - Minor
     - The budget holds the step error to 5% up to code 8 and 10% at midscale.
     - ``range.lsb_uv``, ``trim.offset_uv``
     - Budget held by estimate (unit sigma about 1%, step sigma about 4% up to code 8 and 6% at midscale). Not simulated step by step
   * - S1
     - The startup bench took the final value as wherever out ended up. A
       channel that never starts (en_h stuck low, or a level shifter too weak to
       flip) leaves out stuck, which is also its final value, so the start-up
       row passes it at once.
     - Blocks startup
     - The bench checks the end of each sequence against the transfer's own
       value at 5 uA (87.5 to 112.5 mV above ref, the transimpedance limits),
       prints it as ``final_mv``, and reports 1000 us when it misses. The
       project row ``startup_final`` holds ``final_mv`` at every corner.
     - ``startup.settle_us`` and ``startup.final_mv`` at five corners. With en_h
       tied low in a copy of the cells the bench printed final_mv = -1202.9 and
       settle_us = 1000 at ss_hot, and the row failed
     - Fixed

Cases found after the first landing
-----------------------------------

The landed channel was run outside CI: the trim bench on a second seed draw, the offset
bench on further draws, and dc, ac, stb, range, idle and startup at seven crossings. The
plan for the drawn core was then reviewed again. The cases below came from those runs and
that review (L1 to L4 from the runs, M1 to M4 from the review), with the fix, the run or
test that covers each, and its state. Figures name their run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - L1
     - Three of 79 power-up transients stopped with "timestep too small, trouble with
       node ibias" during the supply ramp: the trim bench on seed draw 2 (tt sample
       20004 at 1.88 us, ss_cold sample 20018 at 1.42 us) and the startup bench at the
       fs crossing (2.25 us). CI's seeds passed, so another draw would have failed CI.
     - Blocks CI on other seeds
     - The dvdd-valid detector released the channel at dvdd 0.24 to 0.74 V, before the
       code latches resolved (0.29 to 0.75 V), so en_h and a code still moving reached
       the bias and the DAC together. ok now also waits for a replica level-shifter bit
       with a pull-down four times weaker. The benches meet ibias through a PMOS mirror
       on avdd (the chip's bias block) instead of a source that forced 10 uA from t = 0,
       and keep steps at 5 ns or less on the supply ramp, where a longer step over a
       snapping latch left Newton unable to converge on some seeds (design notes,
       power-ups that stopped at the bias pin).
     - ``lvl_order`` bench (rows detector_order, detector_release, detector_clear) in
       CI; ``make powerup-seed2`` (72 seeds of draw 2, doc/records/powerup_seed2.csv);
       startup at the crossings in ``make crossings``
     - Fixed. All 72 seeds of draw 2 powered up and trimmed, the two named trim cases
       among them, worst residual 217.8 uV at ss (``make powerup-seed2`` on
       5c3cdabef205). ok rises at least 140 mV of dvdd after the last code latch
       (lvl_order, ff_cold). The startup bench at fs ran through, 2.36 us to within
       2 mV, final 100.0 mV (``make crossings``)
   * - L2
     - cells/sadmpd_trim.spice is a regular array of 248 devices with no generator
       beside it.
     - Minor
     - cells/make_trim.py writes it (``make netlists``), and its first lines say so.
     - tests/test_trim_netlist.py holds the committed netlist equal to the script's
       output
     - Fixed
   * - L3
     - The DAC step error was only estimated. The trimmed residual reached 217.9 uV on
       the second draw against half a step of 218 uV.
     - Thin margin
     - ``make dac-steps`` steps through all 63 codes on 20 seeds at 27 C on tt, ss and
       ff and records the largest step error and the DNL.
     - doc/records/dac_steps.csv and dac_steps_summary.csv, from ``make dac-steps``
     - Measured. With the DAC drawn, largest step error 0.114, 0.112 and 0.117 LSB on
       tt, ss and ff (all on one seed, the step from +15 to +16), DNL -0.114 to +0.117
       LSB, mean LSB 433.5 to 435.7 uV (``make dac-steps`` on 1e83d25, 60 of 60 runs)
   * - L4
     - ``make margins`` judged each series segment of a DAC column alone and flagged
       segments that sit in the linear region by design.
     - Minor
     - Each stack of segments with a common gate is judged as one composite device,
       from its source end to its drain end.
     - tests/test_sizing.py (stack found in either order, composite margin known
       answer, a tapped inner net splits the stack); ``make margins``
     - Fixed. The pending row margins_dac_stack is gone
   * - M1
     - Once the OTA and the output stage have layout keys, every bench simulates their
       extracted netlists, and a fault's copy keeps the GDS built before its patch, so a
       patch to the schematic or the layout script alone would change nothing that is
       simulated.
     - Blocks the planted faults
     - A fault in a drawn block patches the layout script and carries
       ``build = "make layout"``: the AABB pair fault patches the pattern constant in
       layout/core.py. The DAC fault patches sadmpd_trim, which is not drawn and is
       simulated from its schematic.
     - ``signoff run signoff/sadmpd_ota.toml`` (fault pair_aabb) and
       ``signoff run signoff/sadmpd.toml`` (faults dac_msb_half_width_pos and _neg)
     - Fixed. The AABB copy fails the centroid test after its layout is rebuilt, and
       each half-width DAC copy fails its trim range row (CI runs). The Miller fault
       patches cells/sadmpd_out.spice and layout/core.py with ``build = "make layout"``.
       Its copy fails model_ugf (CI run on 912991a), but keeps 55.8 deg or more of
       phase margin at every corner, so its phase margin entry was a listed miss in
       signoff/pending (design notes, a Miller capacitor a third of its size). With the
       stb probe moved to oa (P1) the copy gives 54.0 deg at ff_hot and fails
       phase_margin, and the listed miss is gone
   * - M3
     - CI time after extraction, the model bench, four faults and two analog
       configurations was estimated at 1,450 to 2,000 s against the 1,800 s aim.
     - CI time at risk
     - ``make ci-time`` reads the reports of all three configurations and records the
       time of every check, bench and fault.
     - ``make ci-time`` in every CI run (build/signoff/ci-time.txt)
     - Within the aim. The CI job on a clean clone took 966 s on 8 cores (CI run on
       e1b26a6): the channel's sign-off 919 s in checks (330 bench runs, 6960 s of CPU,
       trim the largest at 3737 s), its two faults 26 s, sadmpd_ota 14 s with its fault
       and sadmpd_out 8 s. With the model, the 27 C fits and the Miller
       fault the CI job on a clean clone took 1056 s (CI run on 912991a): the channel's
       checks 1007 s (351 bench runs, the model benches 158 s of CPU) and its four faults
       40 s
   * - M2
     - The model was to be fitted only at the five locked corners, all but tt at -40 or
       105 C, while the yield record trims at 27 C on ss and ff: the ff_hot fit would give
       an LSB near 520 uV and false failures, ss_cold near 357 uV and hidden losses. With
       a nominal DAC table the 500-seed yield is 100% by construction.
     - Wrong yield
     - The CI run also fits the model at 27 C on tt, ss_cold and ff_hot (rows
       model_bandwidth_27c and model_dac_fit), and the DAC code table is simulated only
       there. ``make yield`` takes each corner's model from those runs and draws every
       seed's bit weights from the spread of the step record's 20 seeds.
     - Rows model_bandwidth_27c and model_dac_fit in CI; ``make yield``
       (doc/records/yield_summary.csv)
     - Fixed. The 27 C fits give an LSB of 435.0 to 437.1 uV (ff to ss) and meet
       model_bandwidth_27c within 2.82% (CI run on 912991a). ``make yield`` on dbe9e1c,
       with the six blocks drawn: 500 of 500 copies pass on each corner, worst residual
       248.9 uV (tt), with bit weights drawn from a spread of 1.71 to 1.77% (largest bit)
   * - M4
     - A model with its second pole and zero at their physical places lands 12 to 15%
       low on closed-loop bandwidth, because the bandwidth is the Rf Cf pole lifted by
       the loop's peaking and the lumped model misses about 15 degrees at crossover. The
       Miller fault moves the model's bandwidth by about 1% only.
     - Row missed, fault not caught
     - model/fit.py fits the gain-bandwidth and the effective second pole and zero by
       least squares on the complex open-loop gain from a third to three times the
       crossover, read in the running channel with every load attached, with the input
       capacitance fitted from the OTA's input current, at each photocurrent. The Miller
       fault's model entry is aimed at the model's unity-gain frequency (row model_ugf).
     - Row model_bandwidth at every corner and both currents in CI; tests/test_model_fit.py
       (a three-pole response within 2 degrees at crossover, a factor of 2 and a swapped
       pole and zero caught, garbled input fails); fault miller_third_model_ugf
     - Fixed. model_bandwidth is met within 1.65 to 3.27% at every corner and both
       currents (CI run on 912991a), and the Miller copy's model unity-gain frequency
       reads 16.8 to 31.3 MHz against the 18 MHz limit, so that entry catches it. The
       hand-placed model of the review's estimate was not built

Cases found after the model landed
----------------------------------

The landed project (with the model) was run outside its own CI: CI on a clean clone, the
trim bench on a third seed draw of 72 seeds, stb, ac and startup at five crossings, and
review decks for noise and supply rejection. N1 records what held; N2 to N6 are the
cases, each with its fix, the run or test that covers it and its state.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - N1
     - None. The third draw trimmed every seed within 210.1 uV with no stopped
       power-up, and the crossings held phase margin, bandwidth and start-up.
     - None
     - None needed
     - The held-out runs of that review
     - Closed
   * - N2
     - A trim seed cost 68 s of one core in CI (4100 s of 7586 s of bench CPU), twice the
       36 s of the first landing, and the high range and the register add runs on top.
     - CI time at risk
     - Nothing in the tolerances was loosened. The 5 ns steps on the supply ramp are now
       held by the shared library's step callback instead of breakpoints, after each of
       which ngspice restarted at first order with a tenth of the step (4.7 points every
       5 ns). The tester waits 10 us for power-up and 2 us a code, which the channel
       needs to within 0.02 uV, and the trim and DAC step benches solve with KLU (design
       notes, trim seeds of over a minute).
     - ``make ci-time`` (build/signoff/ci-time.txt) in every CI run
     - Fixed. A trim seed took 31.4 s on average and 36.0 s at most over the 60 runs of
       ``signoff run signoff/sadmpd.toml`` on 7aff3a5, with the high range's reading
       added and eight runs at once (``make ci-time``), against 68 s in CI on 118d47c.
       The channel's bench CPU fell from 7586 s to 5389 s with the new benches in. All
       72 seeds of draw 2 still powered up and trimmed with the same codes
       (``make powerup-seed2``, on the tester before the second range)
   * - N3
     - signoff/pending did not list the parts of the specification not built yet (the
       second gain range, the trim register with its rows and its logic fault).
     - Open items hidden
     - signoff/pending lists every locked row whose part is not built, the register
       itself and its logic fault, with reasons, and loses each as it lands.
     - signoff/pending, printed by every CI run
     - Fixed. The high range's rows and the register's left the list when they were
       met. It lost the parts not built yet once more when the locked corner files of
       sadmpd_core and sadmpd_macro came in without rows there; on ff6f57f it again lists
       both cells and the two faults that come with them (sclk beside pd, the register's
       reset)
   * - N4
     - No planted fault reached phase_margin: the Miller capacitor at a third kept
       55.8 deg with the probe at out.
     - Fault coverage
     - A second fault of the Miller network, its nulling resistor left out
       (tests/faults/nulling_shorted.patch, schematic and layout script, rebuilt by
       ``make layout``), aimed at phase_margin.
     - Faults nulling_shorted_pm and miller_third_pm in CI
     - Fixed. The copy without Rz gives 46.4 deg at ff_hot and 0.5 uA and misses the
       row at nine of ten points. With the probe moved to oa (P1) the Miller-third copy
       gives 54.0 deg there and fails the row too, so it is no longer a listed miss
       (stb at five corners on patched copies, design notes). Both faults changed again
       with the indirect compensation of T1: the resistor fault became
       series_resistor_kept_gm, and the Miller-third copy is a listed miss on
       phase_margin once more
   * - N5
     - The datasheet gave no noise and no supply rejection, although a designer placing
       the macro reads those first.
     - Missing data
     - noise and psrr benches in both ranges with project rows, and the datasheet's
       plots and each source's share of the noise.
     - Rows output_noise, output_noise_high, rf_noise_high, psrr and psrr_high at every
       corner in CI; ``make noise-plots``; tests/test_noise_share.py
     - Fixed. 94.7 to 141.4 uV rms (low range) and 165.1 to 241.9 uV rms (high range)
       from 1 kHz to 10 MHz, PSRR 55.8 dB or more at 10 kHz in both ranges
       (``make noise-plots`` on 375bd20, extracted OTA and output stage)
   * - N6
     - The records behind the README's schematic column, the crossings, the DAC steps
       and the second power-up draw predate the solver change, the model and the
       second range.
     - Stale figures
     - Every record is run again once every block is drawn, and the README and the
       datasheet name the commit of each record.
     - README, section Records; datasheet; doc/records/
     - Closed. With the six blocks drawn, ``make crossings`` ran on 837c111, ``make
       dac-steps`` on 1e83d25, ``make powerup-seed2`` on dbe9e1c, ``make yield`` on
       dbe9e1c (model from the sign-off run on the tree of fc018d7) and ``make
       schematic-rows`` on dbe9e1c, where one model run failed (README, section Records)

Review of the plan beyond the specification
-------------------------------------------

The plan for the second gain range, noise and supply rejection, the trim register and the
rest of the drawing was reviewed against the landed netlists. The reviewer confirmed the
high range's loop (crossing near 1.16 MHz, about 66 degrees), the force switch's pole
near 100 MHz, the PMOS-only switch at the top of the swing, the idle switches' leakage and
the range steps at 4 uA. P2 and P4 concern the trim register and were entered with it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - P1
     - With force and sense switches, out is only the sense node. A stb probe between
       out and the network drives the 2 pF ADC while the loop holds its other side
       through the sense switch, so Tian's voltage ratio near 1 MHz describes the switch,
       not the loop, and both phase margin rows would be judged on it.
     - Blocks phase_margin and phase_margin_high
     - sadmpd_core brings the output stage's oa and the feedback block's force input out
       as two ports, which sadmpd joins, and the stb probe opens the loop between them.
       The model's loop bench breaks the model's loop at the same place.
     - stb at five corners and both currents in each range; model_loop
     - Fixed. Phase margin 63.4 deg at worst in the low range and 62.4 deg in the high
       range (ff_hot, 0.5 uA and 0.05 uA; ``signoff sim signoff/sadmpd.toml stb`` at
       the five corners on cda2393, extracted OTA and output stage)
   * - P3
     - The noise budget left out the reference's 10 kOhm source (12.9 nV/rtHz), which
       reaches out with the amplifier's noise gain, about 8 in the high range. With it the
       high range comes to about 180 uV rms at tt and 230 uV rms at ff_hot before flicker
       noise, and in the low range the other white sources at 10 kHz are as large as
       Rf0's own 18 nV/rtHz, so a silent resistor would pass there.
     - Rows set wrong
     - Project rows of 200 uV rms (low range) and 350 uV rms (high range) from the budget
       of all three sources, each source's share in the datasheet, and the check for a
       silent resistor in the high range only.
     - Rows output_noise and output_noise_high; rf_noise_high in the high range only;
       the datasheet's noise table
     - Fixed. The share at tt and zero photocurrent is 89.3, 25.7 and 70.4 uV rms
       (amplifier, Rf0, reference source) in the low range and 149.9, 50.4 and 121.8
       uV rms in the high range. With every Rf unit replaced by a noiseless resistor in
       a scratch copy, rf_ratio fell to 0.72 to 0.91 and the row failed at every corner
       (``make noise-plots`` on 375bd20)
   * - P2
     - The pins reach the level shifters only through the register's select, so every
       deck would carry the register's netlist on transistors, more devices than the
       channel's 414, and every run would take several times as long.
     - CI time
     - cells/sadmpd_core.spice holds the analog channel with the level shifters' inputs
       as ports, and cells/sadmpd.spice is the macro, sadmpd_core and sadmpd_reg. Decks
       whose logic does not act drive sadmpd_core from the pins, the register's state
       after rstb; the startup and serial benches run the whole macro with rstb low in
       the operating point. One dc run and one trim seed were timed with and without the
       register.
     - startup and serial at five corners on the macro; every other bench on sadmpd_core
     - Fixed. The register's netlist has 1740 sg13_lv transistors. A dc run at tt took
       5.5 s on sadmpd_core and 28.8 s on the macro with rstb low, and one trim seed
       36.4 s on sadmpd_core and had not finished after 3157 s on the macro (design notes,
       the register's cost in every deck). CI on beda1d5 took 1309 s with serial and
       startup on the macro at five corners (2349 s and 1391 s of CPU)
   * - P4
     - A four-bit frame counter that wraps reads eight again after 24, 40 or 56 bits,
       and a bench of frames of 0 to 16 bits would pass a register that takes a 24-bit
       frame.
     - Register takes a wrong frame
     - The bit count saturates at nine, and the reg bench adds frames of 24, 40 and 100
       bits.
     - reg (register_bench, register_checks); the planted fault register_seven_bit
     - Fixed. The reg bench makes 38756 checks with no failure (``signoff sim
       signoff/sadmpd.toml reg``), and on a copy with the seven-bit fault's patch it
       printed failures = 13226; signoff's faults check caught the fault in CI on beda1d5

Supply rejection above the loop's bandwidth and the clipped input
-----------------------------------------------------------------

A review of the high-range landing found Q2 and Q3, and a review of the plan for supply
rejection and the input clamp found T1 and T2 in the fixes first proposed. The State column
gives the extracted figures of ``signoff run signoff/sadmpd.toml`` on the tree of cdd53b3
(the six blocks extracted), except where the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - Q2
     - Supply rejection at 1 MHz was 9.1 dB in the low range and 1.1 dB in the high range
       at ss_hot, so 10 mV of ripple at 1 MHz on avdd reached out about as large as the
       signal of 0.5 uA in the low range.
     - Ripple from a switching regulator at out
     - Project rows of 20 dB at 1 MHz in both ranges, with the topology of T1.
     - Rows psrr_1m and psrr_1m_high at every corner, zero and full-scale current; the
       planted fault miller_plain_psrr
     - Fixed. 38.0 to 43.8 dB in the low range and 28.4 to 31.4 dB in the high range.
       With the capacitor back on o1 the fault's copy gives 8.4 to 15.6 dB in the low
       range and fails psrr_1m at all ten points
   * - Q3
     - With the high range clipped at 50 uA, pd sat 0.8 to 1.2 V below avss and the
       idle network's switch junctions injected the photocurrent into the substrate
       beside the input pair.
     - Substrate injection
     - The gated input clamp of T2.
     - Row clamp_level (rangestep.clip_pd_v, 0.3 V or more) at every corner
     - Fixed. pd stays at 0.401 V (ss_cold) to 0.602 V (ff_hot) while clipped, and the
       range changes still settle within 2.19 us
   * - T1
     - The first candidate returned Cc through the avdd-side cascode's source n8. vbpc
       is a PMOS diode on avdd, so n8 follows avdd at 1 MHz and the local loop through
       Cc, o1 and the output PMOS holds oa on n8, which leaves rejection unchanged.
     - Fix that fixes nothing
     - Cc returns to n6, the source of the NMOS cascode, whose gate is a diode on avss.
       The nulling resistor is left out, since it set a plateau of the loop gain and a
       gain margin of 4.2 dB, and the cascode gate gets a 100 kOhm and 2 pF filter,
       since noise and ripple on it reach out through n6 (design notes, supply rejection
       at 1 MHz and the cascode return). The nulling-resistor fault is replaced by the
       plain-Miller resistor kept in series.
     - Rows gain_margin and gain_margin_high (10 dB) beside the phase-margin rows; noise
       rows; the fault series_resistor_kept_gm
     - Fixed. Gain margin 17.8 dB or more in the low range and 27.9 dB or more in the
       high range, phase margin 69.4 and 64.3 deg at worst, noise 140.8 and 245.7 uV rms
       at worst. The fault's copy gives a gain margin of 2.0 to 7.9 dB. The Miller
       capacitor at a third no longer reaches phase_margin (65.8 deg at worst) and is a
       listed miss in signoff/pending, still caught by model_ugf
   * - T2
     - A clamp gated off by pulling its NMOS gate to avss conducts in power-down, when
       light pulls pd below avss, and would carry 20 to 47 uA from avdd. A 50 pA leakage
       row also lies below what the channel's benches resolve.
     - Power-down current; unmeasurable row
     - The clamp NMOS has its gate on ref and its drain fed by a PMOS gated by en_hb, in
       sadmpd_fb. The drain is a port of the block, and the block's bench reads its
       current with pd held at ref.
     - Row clamp_leakage of signoff/sadmpd_fb.toml (50 pA) at every corner; rows
       power_down_current, power_down_current_high and off_current
     - Fixed. 3.0 to 5.5 pA (ff_hot), of which 3.0 to 3.6 pA is the simulator's 1 TOhm
       shunt on the drain node (``signoff run signoff/sadmpd_fb.toml`` on f027f9c).
       Power-down current 0.059 uA at most in both ranges, 0.060 uA with dvdd absent

Findings still open
-------------------

A review of the trim record held out from the tuning found Q1 and Q4, a review of the plan
for the macro drawn found T3 to T5, and a review of the landings of the register, the drawn
blocks, supply rejection and the clamp (steps 5 to 7 of the plan) found V1 to V10. Q1 and
Q4 owe no fix; T3 to T5 come with the macro drawn; the repairs of V1 to V10 are the step of
the plan before it, and most of them are not made yet. The State column was written by reading the tree of ff6f57f and the CI run of
.ci/run on a clean clone of ff6f57f (``signoff run signoff/sadmpd.toml``, the six blocks
extracted); no bench was run for this table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 12 28 25 10

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - Q1
     - The trimmed residual's margin is set by half the largest DAC step, and the step
       referred to the input spreads with process (436 uV at tt, range bench), since the
       DAC's unit current tracks the tail rather than the pair's gm.
     - Margin, no failure
     - None owed; a DAC step that tracks gm is a candidate for more margin.
     - Rows trimmed_offset and trimmed_offset_high at five corners
     - Met, no fix made. 217.7 uV and 227.5 uV at worst (ff_hot, sample 3); the second
       is 9% under 250 uV. The held-out seeds of that review were not rerun here
   * - Q4
     - The transimpedance at ss_hot sits near its upper bound, set by the kit's rppd
       spread and temperature coefficient, so the drawn network must land on the
       schematic's value.
     - Margin, no failure
     - None owed.
     - Rows transimpedance and transimpedance_high on the extracted feedback block
     - Met. 22.32 kOhm against 22.5 and 223.2 kOhm against 225, both at ss_hot
   * - T3
     - With the register on transistors a Newton iteration costs about 3.4 times as
       much, so a 10 us burst of frames on the macro and the layout fault's rerun would
       take CI past its time.
     - CI time
     - About 2 us of frames from an operating point with rstb low; one feedthrough run
       and one startup run timed before the rows are set.
     - ``make ci-time`` in every CI run
     - Open; the feedthrough bench is not built (signoff/pending, sadmpd_macro)
   * - T4
     - Extraction is capacitance only and the substrate is one node, so the feedthrough
       row cannot tell a register ground joined beside the OTA from one joined at the
       pin.
     - Row that cannot see its cause
     - The level shifters' avdd-side stages on the analog ground, the register and the
       shifters' dvdd-side stages on their own strap to the pin, and the documents say
       that ground bounce and substrate coupling are not simulated.
     - The macro's layout picture and the documents
     - Open; the macro is not drawn (signoff/pending, sadmpd_macro)
   * - T5
     - The stock flow's power grid draws a ring and stripes on TopMetal1 and TopMetal2,
       which the plan leaves to the chip.
     - Layer left to the chip taken
     - The flow script's own PDN_TCL (Metal1 followpins strapped on Metal4 or Metal5),
       and the layout rules script holds that the macro has no TopMetal2 shape.
     - make rules on the macro
     - Open; flow/config.mk sets no PDN_TCL, and the macro is not drawn
   * - V1
     - With sclk high when csb falls (SPI mode 3), the first falling edge advances the
       read position before bit 7 is sampled, so sdo skips a bit; the bench's model
       counts falling edges as the RTL does.
     - Wrong read-back
     - Mode 0 named in the pin table and datasheet; the read position follows the rising
       edges; frames with sclk idle high in the reg bench, checked against the
       datasheet's text.
     - register_bench
     - Open; rtl/sadmpd_reg.sv still steps the read position on falling edges
   * - V2
     - reg_reset samples with csb high and sel = 0, where sdo is forced low and the
       outputs are the pins, so a reset dropped from word[6:0] passes it.
     - Reset test blind to seven bits
     - reg_reset reads the word through sdo after rstb and checks every flip-flop for X,
       on the RTL and on the routed gate netlist; a planted patch drops the reset of
       word[6:0].
     - register_reset and that fault
     - Open; the fault is listed in signoff/pending
   * - V3
     - A frame cut by rstb is taken: three edges, an rstb pulse, eight more edges, and the
       register holds the last eight bits, where the datasheet takes only a frame of
       exactly eight.
     - Range and code that no frame carried
     - A flag set by rstb and cleared at csb falling blocks the update; the bench's model
       follows the datasheet.
     - register_bench
     - Open; rstb clears the edge count, so the eight edges after it make a frame
   * - V4
     - On the schematic, trim seed 7 at tt stops 3.05 us into the power-up ramp at the
       bench's bias node, so the schematic record lacks one trimmed figure.
     - Schematic record incomplete
     - Separate the suspects on a copy of that seed; if the clamp is the cause, its feed
       becomes a current limit near 100 uA.
     - ``make schematic-rows`` with every seed run to its end
     - Open; the cause is not found (design notes, a trim seed that stopped on the
       schematic). The extracted channel's 60 trim seeds ran through in CI
   * - V5
     - CI took 1652 s on c74e220, over the 25 minutes the plan set, before the channel
       and the macro add their extracted runs.
     - CI time
     - The serial bench from an operating point with rstb low, and the fixed waits of the
       trim and startup decks cut to their measured need, with no tolerance loosened.
     - ``make ci-time`` in every CI run
     - Open. CI on a clean clone of ff6f57f took about 48 minutes on 8 cores, and
       ``make ci-time`` read 2939 s of checks and 20,215 s of the channel's bench runs
   * - V6
     - make yield draws each DAC bit weight alone with its whole spread, where the
       weights share a scale, so the carry steps' spread and the worst copy are
       overstated.
     - Production margin unknown
     - The ten weights drawn jointly from the step record's covariance, 5000 copies a
       corner, and the worst residual with its margin in the README.
     - ``make yield``
     - Open; records/yield.py still draws each weight alone
   * - V7
     - out_block holds the Miller capacitor's return at AC ground, so the capacitor
       dominates the load on oa and the output stage's own row cannot see its wiring.
     - Row that cannot see its cause
     - Return the capacitor through a copy of the OTA's cascode, as ota_block does, and
       restate the row.
     - sadmpd_out's own row
     - Open; benches/out_block.sp still holds n6 at AC ground
   * - V8
     - The rejection rows read 1 MHz only while ripple is named from 1 to 3 MHz, and the
       low range's rejection falls above 1 MHz toward the loop's crossing; ref is never
       rippled.
     - Ripple above 1 MHz unbounded
     - The psrr bench prints the worst rejection from 1 to 3 MHz with a project row of
       20 dB; the datasheet states that its figures assume a quiet ref and gives the
       ref-to-out gain.
     - The psrr bench
     - Open; psrr.sp reads 2 MHz but no row holds it
   * - V9
     - The documents carried figures from older designs as present ones, a figure that
       disagrees with its record, a unit error, and provenance before the results.
     - Misleading documents
     - Every figure from one named run, results opening with the sign-off state, and the
       missing operating figures added.
     - Reading the documents against the records
     - Partly fixed. The datasheet's untrimmed sigma comes from its own table
       (ff6f57f), the README's slope reads 20 mV per microampere, and the README and the
       datasheet open with their sign-off state. The README still quotes serial figures from
       0d9b882 and opens its results with their provenance
   * - V10
     - The flow's gate netlist is read by the project's own Verilog reader where the flow
       can write CDL; the SDC loads sdo with 20 fF against the bench's 1 pF; the serial
       bench never checks that a frame changed the output.
     - Minor
     - The netlist from the flow's CDL; the SDC's sdo load equal to the bench's; out - ref
       after the frame must differ from the reading before it by the range change.
     - The flow's tests and the serial bench
     - Open in two parts: flow/write_spice.py still reads the gate netlist itself, and
       flow/sadmpd_reg.sdc still loads sdo with 20 fF. The serial bench as read here
       (not run for this table) holds word A's range against the pins' low-range
       reading before the frame, so a frame that changed nothing already fails it
