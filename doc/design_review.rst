Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Their findings were worked by hand from the kit's process
figures, and each was fixed in the plan before the first circuit. A second set of cases
came later from a reading of the plan and the specification, with no simulation. A third set
(L1 to L5) came from a reading of the plan's layout, model and CI time sections against the
schematic as built, again with no simulation. A fourth set (L6 to L8) came from a reading of
the model, its testbenches and the sequencer's flow as built. A fifth set (H1 to H5) came from
a reading of the plan's hard-macro section and from runs of the macro with only the bank
drawn, and H6 from the extraction of the drawn output stage. A sixth set (T1 to T5) came from
a reading of the plan's modes and tokens section, and T6 is the case that reading left to a
run. A seventh set (P1 to P5) came from a reading of the plan's power section, which gates the
controller's clock and characterises the macro at a second bias current. An eighth set (M1 to
M6) came from a reading of the plan's sections on the low setting and on one macro with its
controller. The table holds M1 and M4 to M6, and M2 and M3 belong to the hard macro with the
controller, which is not built yet. The table keeps
every finding with the run or test that covers it and that run's result.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and result

   * - R1
     - Long-L NMOS loads in weak inversion leave the off side conducting at fast_hot, so the
       trip ratio falls towards 1 and the hysteresis to 0 to 3 mV a side.
     - high
     - Loads in moderate inversion with the diode node at 0.2 V or more at fast_hot, alpha = 7/5
       by unit count (4/3 since H1). Each unit became a stack of five 0.5 um devices, because long single
       devices still failed (see Design failures).
     - ``review:comparator_op`` at three corners prints the diode node and each side. Rows
       ``hysteresis_min`` and ``hysteresis_max`` at every corner in ``prazo:trip``.
   * - R2
     - With its n-well on its source, comparator 0's pair has VSD under 4 UT at its trip once
       the loads sit high.
     - high
     - Pair n-well to VDD, and a 10u/2u pair for more VSG.
     - ``review:comparator_op`` prints the pair's VSD and the tail's VDS at levels 0 and 7.
   * - R3
     - Power-down leakage through the second stage, whose long NMOS sit at VGS = 0 under the
       PMOS mirror, 440 nA for the bank at fast_hot.
     - high
     - A short-channel PMOS header on EN_COMP feeds each slice, so every path from VDD to VSS
       crosses an off short-channel device.
     - Row ``pd_current`` at fast_hot in ``prazo:power``, and ``pd_slice_na`` in
       ``review:comparator_op``.
   * - R4
     - The flip through the trip point under a 1 mV/us ramp is slow with large load nodes:
       2.3 to 2.5 us with weak-inversion loads.
     - high
     - Nodes A and B small, loads of five-device stacks, delay budget 1 us.
     - ``review:comparator_ramp`` (one slice) and row ``delay`` at every corner in
       ``prazo:delay``.
   * - R5
     - A power-down pattern of all zeros is a valid thermometer code, so a dead bank raises
       READY and never FAULT.
     - medium
     - Power-down pattern OUT7 high, OUT0 to OUT6 low, which is never valid.
     - ``review:wake_nobias`` (IBIAS open) must end with FAULT high and READY low. The
       testbench case ``dead_bank`` in ``tb/sequencer_tb.sv``.
   * - R6
     - Bias lines that start at the rails at EN_COMP let READY rise on an intermediate code
       such as 00000111 while the bank still settles.
     - medium
     - Bias lines live from EN_BIAS, READY on the same valid code on two successive samples
       after N_SETTLE.
     - Rows ``wake_time`` and ``wake_toggles`` at slow_cold in ``prazo:wake`` (VIN 2 mV above
       level 3). Testbench cases ``intermediate_code_held`` and ``intermediate_code_late``.
   * - S1
     - Only one comparator and the ladder are drawn, so the wiring between slices (VIN, taps,
       tail and output lines) is never checked or extracted. Swapped taps 3 and 4 or an output
       beside a 69 kOhm tap would pass every row.
     - high
     - The drawn cell must be the eight comparators, the ladder and their shared wiring as one
       cell, checked in a configuration of kind analog whose extracted netlist serves the trip,
       hysteresis and delay rows.
     - ``bank:lvs`` matches the drawn bank (ladder, eight slices and the wires between them,
       one cell) against ``spice/bank.spice``. ``bank:spec:bank_code`` checks the code at nine
       static inputs on the extraction: 0 wrong bits at all three corners. The planted fault
       ``missing_well_tie`` is caught by the LVS.
   * - S2
     - If pd_na is the algebraic sum of the source currents, a ladder left on in power-down
       sends 1 uA out of VREFH and back into VREFL, and the two cancel.
     - high
     - pd_na adds the mean current that each of VDD, VREFH and VREFL delivers, counting a
       source that absorbs current as zero.
     - Test ``power-ladder-cannot-cancel`` in ``tests/measure.test``, with 1 uA from VREFH into
       VREFL. Result: pd_na = 1100 nA for 100 nA from VDD, as it must.
   * - L1
     - Magic extracts one device per finger, so the extracted bank has about 1,300 devices and
       the 39 slow ramps of the trip and delay benches cost about 315 core-minutes.
     - high
     - Folded extraction (``extracted`` key), ramps at 0.4 mV/us with a 2.5 us maximum step,
       trtol 0.1. Samples, corners and rows unchanged.
     - One slow_cold trip run on the extracted bank: 248 s unfolded (1,249 devices), 74 s
       folded (347 devices), trip points within 0.04 mV of each other. CI time in the README.
   * - L2
     - Tap 7 reaches VREFH through an ideal 2 Ohm resistor, which LVS refuses.
     - medium
     - Tap 7 is the VREFH node, and slice 7's reference is wired to it.
     - ``bank:lvs`` matches.
   * - L3
     - The sequencer's bench around the model has no parameters of its own in a clean clone.
     - medium
     - One parameter script (``scripts/params.tcl``) called first by the model and logic
       benches, which list bank, bias and outstage as their cells.
     - Rows ``sequencer_bench``, ``sequencer_reset`` and ``model_agreement`` in
       ``signoff run signoff/prazo.toml`` from a clean clone (see the README for the run).
   * - L4
     - Once drawn, the slice and ladder schematics carry no wire loads, so block runs would
       simulate bare nodes.
     - medium
     - The loads moved to ``benches/wires.spice``, which wraps the schematics for the block
       benches. Its values are now the drawn blocks' extracted wiring (16 fF on A and B since H1).
     - ``review.toml`` block rows rerun with the wrapper (see Runs).
   * - L5
     - The delay was taken from the 0.1 mV/us ramp's trip point, which lags the static one, so
       it read short by about 0.1 times the slow ramp's delay.
     - medium
     - Static trip points from two rates (0.4 and 1 mV/us) and the saddle-node law
       lag ~ r^(2/3); the delay runs from them.
     - Tests ``delay-known``, ``delay-lag-corrected`` and ``delay-static-both-senses`` in
       ``tests/measure.test`` with a known lag. Row ``delay`` at every corner.
   * - L6
     - The model sees VIN only at its updates. Read as linear between them, a driver that holds
       VIN for milliseconds and then moves it would place the crossing far in the past, and
       the output edge would land at once with no delay.
     - medium
     - VIN is linear between updates at most 20 us apart. A longer hold ends in a step, taken as
       a ramp over 1 us for the delay law, and no edge lands before the update that caused it.
     - The logic bench's cases that step VIN (intermediate codes, changing code) and the ECG
       record at 10 us updates (``make ecg``).
   * - L7
     - The model's slice runs see ideal levels through a resistor, and the tap errors come
       from the ladder run alone, so a tap moved by the slices' own loading or kickback in the
       bank would escape both.
     - low
     - None in the model. The agreement row compares the model with the whole macro on the
       extracted bank at every corner, so such a shift shows there.
     - Row ``model_agreement``: 0.333 mV at tt, 0.137 mV at slow_cold and 0.146 mV at
       fast_hot in ``signoff sim`` runs of the model bench.
   * - L8
     - The kit's flow has one extraction rule set, so the sequencer's slow and fast timing
       both use nominal parasitics, where a sign-off would use high and low RC.
     - low
     - None. The worst path is a hold path between synchroniser flops with about 1 ps of
       wire delay, so an 11% change of RC moves it by well under its margin.
     - Rows ``sequencer_slack_slow`` (0.318 ns) and ``sequencer_slack_fast`` (0.103 ns) in the
       flow bench.

   * - H1
     - The largest hysteresis side grows with temperature and on slow process. The trip bench
       on the extracted bank gave 15.13 mV at slow, 1.32 V, 70 C, 0.87 mV from the 16 mV
       limit, and the smallest side 9.54 mV at fast, 1.08 V, 70 C. Neither is a sign-off
       corner, and the review's slice rows judge the schematic.
     - high
     - Alpha 4/3 (three diode and four cross-coupled fingers of 0.2 um), chosen from three
       load sets (see Design failures), and one-finger second-stage stacks to keep the active
       power. ``make hysteresis-range`` sweeps the eight extremes and fails unless the worst
       corner of each limit is the one that ``review.toml`` names.
     - ``make hysteresis-range`` on the final layout: largest side 12.408 mV at slow_hot_high,
       smallest 8.594 mV at fast_hot_low (table below). Rows ``hysteresis_range_max``
       (at most 14 mV) and ``hysteresis_range_min`` (at least 6 mV) in ``review:trip`` at
       those corners: 12.408 and 8.594 mV in the CI run.
   * - H2
     - The bias block's, the output stage's and the top level's schematics carried estimated
       capacitors, which LVS refuses.
     - high
     - The capacitors moved to ``benches/wires.spice`` (``comparator_wired``, ``ladder_wired``,
       ``outstage_wired``). Runs of ``prazo.toml`` and ``review.toml`` simulate the three drawn
       leaves, and the top-level wiring comes from ``benches/top_wires.spice``.
     - ``bias:lvs``, ``outstage:lvs`` and ``macro:lvs`` match in the CI run.
   * - H3
     - With a static code row alone, the top cell's wiring on OUTBk and OUTk and the straps'
       capacitance are never timed.
     - medium
     - ``macro.toml`` simulates the whole drawn macro's folded extraction under the delay
       bench with 50 fF on each OUTk. ``scripts/topwires.tcl`` takes the top-level wiring for
       the leaf-level runs from the macro's extraction less the leaves', and ``macro:rebuilt``
       holds the committed copy to it.
     - Row ``macro_delay``: 0.877, 0.976 and 0.789 us at tt, slow_cold and fast_hot in the CI
       run.
   * - H4
     - A LEF with metal under PIN or OBS alone lets the chip's router run over A and B, the
       taps and VBP.
     - medium
     - ``layout/lef.py`` obstructs Metal1 to Metal5 over the whole macro but for each pin, and
       the top cell draws a Metal5 VSS plate under the top metals. Analog pins leave on the
       ladder's side. The LEF notes and the datasheet give 50 fF as the largest OUTk load.
     - ``macro:lef`` (size 401 by 112 um, 17 pins, no metal outside PIN or OBS) and row
       ``macro_delay`` at 50 fF.
   * - H5
     - The bias block holds no tail replica, so its diode units set the tails' current only if
       they are drawn like the tails.
     - medium
     - The PMOS diode units are drawn with ``slice::device`` exactly as the slice's tail (1u/4u
       units, same orientation), with gate-tied end dummies. No replica device.
     - Row ``bias_unit_currents`` on the drawn bias block: worst unit error from I_B/2 of
       8.6%, 2.4% and 13.7% at tt, slow_cold and fast_hot (the NMOS starve unit at fast_hot).
       The slice tails themselves have no end dummies (``signoff/pending``). On the redrawn
       block (commit a9f6b4f) the row holds at I_B and I_B/4: 3.45% and 5.48% at tt, 9.85%
       and 4.02% at slow_cold, 2.12% and 14.05% at fast_hot.
   * - H6
     - In the drawn output stage EN_COMP ran beside VSN and VSP, about 5.9 fF to each per
       stage. With IBIAS open the starve lines float, and the EN_COMP edge turned the starve
       NMOS on, so the dead bank read 00000000 and raised READY at slow_cold.
     - high
     - EN moved to the bottom Metal3 line of the stage, with the VSS shield between it and
       VSN (0.17 fF left).
     - Rows ``dead_bank_fault`` and ``dead_bank_ready`` in ``review:wake_nobias``: FAULT high
       and READY low at all four review corners.

   * - T1
     - TRACK mode with an edge rule, L = 3, VIN steps from 0.25 V to 0.42 V. Slice 4 joins
       already past its trip and resolves high while masked, so no rising edge comes and L
       sticks at 4. Levels 5 to 8 give no token.
     - high
     - Moves are level-sensitive on synchronised, unmasked bits, one step a cycle: up while
       slice L reads high, down while slice L − 1 reads low.
     - ``tb/controller_tb.sv`` jump cases in both modes (``logic`` bench,
       ``controller_failures`` = 0, ``full_token_errors`` = 0), and ``tracking`` on the
       extracted leaves: 16 tokens and 0 errors at tt, slow_cold and fast_hot, both in the CI
       run of commit f0ef7c5.

   * - T2
     - WAKE dropped in TRACK mode. EN_COMP falls at once, OUT(L − 1) falls to its power-down
       level (a false DN) and at L = 7 OUT7 rises (a false UP). A TRACK mode kept into the
       next wake-up powers two slices, the code is never valid and FAULT follows.
     - high
     - Moves and tokens only while READY is high. WAKE low returns the tracker to FULL mode,
       and every wake-up starts in FULL mode.
     - ``tb/controller_tb.sv`` case with WAKE dropped in TRACK mode and the next wake-up
       (``controller_failures`` = 0).

   * - T3
     - A clocked transistor bench cannot fit CI. Each clock edge through the cell netlists
       costs seconds, so a 2 ms tracking run with its clock running takes hours a corner.
     - high
     - The controller's clock runs inside its d_cosim wrapper, and a source that drives only
       a resistor puts a breakpoint on each clock edge. CI runs a 0.08 V to 0.44 V to 0.08 V
       sweep at 2 mV/us (400 us). The 1 kHz sine in TRACK mode is ``make tracking-sine``.
       FULL-mode tokens are counted in the logic bench.
     - 60 us of a macro run took 170 s with an analog clock and 32 s with the clock inside
       the wrapper (scratch runs, see Design failures). The ``tracking`` bench takes about
       4 minutes a corner.

   * - T4
     - The TRACK slew limit was 1.7 times too high, because the chain after a crossing was
       counted short.
     - medium
     - The limit is (40 mV − 3·√2·σ) / (N_SLICE + 3) cycles, 4.5 mV/us with N_SLICE = 3 and
       σ = 3.12 mV. The event synchroniser of the gated clock (P1 to P5) adds two cycles, so
       the limit is now (40 mV − 3·√2·σ) / (N_SLICE + 5) cycles, 3.3 mV/us.
     - Datasheet, Modes and tokens. The sweep at 2 mV/us gives every token in order.

   * - T5
     - A MODE change in the middle of a walk after a jump skips tokens or puts the window
       where it brackets nothing. TRACK → FULL → TRACK inside the N_SETTLE mask can take a
       power-up pulse of OUT3 to OUT6 as a valid code and stick L.
     - high
     - TRACK is entered only when no mask runs and L equals the popcount of a valid code
       seen on two successive samples.
     - ``tb/controller_tb.sv`` mode-change, MODE-every-cycle and entry cases
       (``controller_failures`` = 0). The model gives no power-up pulse, so the T5 entry rule
       is caught by one timing check only when it is removed.

   * - T6
     - Left to a run: six slices join at once as TRACK mode ends. Their tails kick the shared
       VBP line and their input pairs kick VIN beside the two slices that bracket VIN.
     - medium
     - None needed: the kick of VBP moves the tail current, not the ratio that sets the trip.
     - ``review:track_exit`` with VIN 12 mV above level 3: no edge of OUT3 or OUT4 and no
       token at tt, slow_cold, slow_bcs and fast_hot in the CI run of commit f0ef7c5. In
       scratch runs VIN moved by +6.8 mV and −3.1 mV for about 0.1 us at tt, and the drawn
       macro put about 80 mV on VBP, back within 1 mV after 1.3 us.

   * - P1
     - The gate closes one register short of the pins. WAKE falls, the sequencer steps to OFF
       and its busy term drops, but the output flop that copies EN_BIAS gets no further edge,
       so the macro sleeps with its bias on. A dead bank reaches FAILED with FAULT low, and VIN
       below level 0 at wake-up leaves READY low.
     - high
     - The gate closes only on a cycle on which every gated flop's next value equals its
       present value, the output registers, counters, masks and strobes included. A
       simulation check in the RTL tests exactly that on every edge the gate holds back, and
       the testbench counts its hits as failed checks.
     - ``tb/controller_tb.sv`` cases with a dead bank (FAULT at its pin), VIN below level 0 at
       wake-up (READY at its pin) and WAKE dropped inside a mask, on the RTL with 0 gate check
       hits (``logic`` bench) and on the routed netlist (``controller_netlist``, 0 failures),
       both in the CI run of commit bd9827c. The planted fault ``gate_busy_without_outputs``
       leaves the output registers out of busy and gave 40 failed checks in that run.

   * - P2
     - A TRACK request held through sleep keeps the clock running, because MODE differs from
       the mode in effect all through sleep and in FAILED. Comparing all eight code bits in
       TRACK mode never closes the gate either, since powered-down slices hold their
       power-down pattern.
     - high
     - MODE and the code raise an event only while READY is high, and the code only on
       enabled slices whose mask has run out. The synchroniser stages count in busy only until
       they agree.
     - ``tb/controller_tb.sv`` case with MODE held high through sleep: no GCLK edge in 50
       cycles asleep, and 200 of 200 idle cycles with the gate shut in each mode. The asleep
       power scene holds MODE high: 0.517 uW at typical Liberty (``bash flow/run.sh`` on the
       files of commit 53ded9c).

   * - P3
     - At I_B/4 a joining slice's power-up pulse was expected to last about 1 us, as long as
       the wait that N_SLICE = 3 gives, so a false UP and a DN back would follow.
     - medium
     - N_SLICE from the joining slice's pulse at the slowest corner at I_B/4, with twice that
       margin.
     - ``make slice-join`` on commit c7b7c0c, the whole macro on the extracted leaves at
       0.156 uA and 0.625 uA with one sg13g2 cell input on OUTk: the worst pulse at slow_cold
       and I_B/4 is 0.259 us, and 0.276 us at tt, so twice it fits the 1 us of N_SLICE = 3,
       which stays. With 50 fF on OUTk at I_B/4 the pulse is longer than half of the 1 us,
       while OUTk is still right at the first counted sample. Slices that join below VIN
       only rise, in about 0.05 us, and slices that join above it pulse for up to 0.28 us,
       well short of the 1 us expected. The slew limit moves with the event synchroniser only
       (T4).

   * - P4
     - A full configuration at I_B/4 breaks the CI budget.
     - medium
     - CI holds at I_B/4 only the rows that a change can break (``signoff/lowbias.toml``:
       delay at slow_cold, the smallest hysteresis side at fast_hot, wake-up and its toggles
       at slow_cold, tracking tokens at slow_cold, FULL and TRACK power at tt). The Monte
       Carlo, the other corners and the model's I_B/4 sets are ``make lowbias`` and
       ``make params SETTING=lowbias`` outside CI.
     - One ``signoff run signoff/lowbias.toml`` on commit 5a79a61, timed before it entered CI,
       ran each bench only at its row's corner (six runs), passed every row and took 14 minutes
       and 11.5 core-minutes on a machine loaded with a CI run and two other jobs.
       In the clean-clone CI run of commit cdb27e1 the whole of CI took 24.0 minutes and 138
       core-minutes with lowbias in it, against 22.5 minutes and 126 core-minutes without it
       (bd9827c).

   * - P5
     - Wake-up pays for the gating. With the reset synchroniser on the gated clock and WAKE
       entering through the event synchroniser, READY comes up to four cycles later.
     - medium
     - One always-clocked reset synchroniser and an always-clocked WAKE synchroniser that the
       sequencer reads directly.
     - Row ``controller_wake_pin``: WAKE to READY at the controller's pins on the tracking
       bench, at most 15.70 us, gave 15.699 us at tt, slow_cold and fast_hot in the CI run of
       commit bd9827c. A ``signoff sim`` of that bench at slow_cold before the gate (commit
       601bbd2) gave 15.699 us too. ``tb/controller_tb.sv`` checks READY on edge 15.

   * - M1
     - A slice woken with VIN inside its own hysteresis band keeps the state it powered up in,
       so a bench that expects a level after a wake-up can see the wrong one.
     - medium
     - Every bench and testbench that expects tokens or a level after a wake-up puts VIN
       outside every band. The wake rows keep their 2 mV.
     - Read for this: ``tracking`` (0.08 V), ``crossing`` and ``tracking_sine`` (0.26 V),
       ``slice_join`` (14 and 15 mV from the level, a pulse and no level), the controller's,
       sequencer's and scenes' testbenches (band middles). ``track_exit`` moved from 12 to
       16 mV above level 3, and the ECG testbench now wakes in the middle of the band of the
       record's first value (242 tokens and 23.07 mV rms as before, ``make ecg`` on the
       nominal parameters of commit c23cb1e).
   * - M4
     - Counts cannot settle the bias at both settings on a controller synthesised once. At
       I_B/4 the lines settled 4.0 to 5.3 us after EN_BIAS, and one more N_BIAS cycle would
       delay READY at I_B too.
     - high
     - A kick inside the bias block while EN_BIAS is high and EN_LADDER low: a follower drives
       VBP to the input diode's voltage, and its length is the N_BIAS count at every corner
       and setting.
     - Rows ``bias_startup`` and ``bias_kick_overshoot`` in ``signoff/bias.toml`` (every line
       within 0.027% when EN_COMPk rises at both settings and three corners, at most 0.02% past
       its final value at I_B), and ``bias_settled_at_slices`` on the macro's wake bench: 0.048%
       and 0.084% at slow_cold and fast_hot at I_B, 0.334% and 0.206% at I_B/4, from
       ``make signoff`` on commit 9249894. READY at the controller's pin stays at 15.699 us.
   * - M5
     - The cascode bias either keeps the I·R headroom fault or adds a loop with no start-up
       proof.
     - high
     - No cascode on the input diode, whose unit changes its current by less than 1.2% between
       its VSG and the tails' VSD, so there is neither a resistor nor a loop. The VSN diode is
       widened for the loads' higher VDS.
     - Row ``bias_unit_currents`` at both settings, 13.54% at worst, and rows
       ``bias_startup`` and ``bias_startup_late`` from the power-down clamps, with I_B present
       and arriving 1 us after EN_BIAS, at most 0.027% (commit 9249894). With I_B arriving
       after the kick the lines still start on the diode alone (``benches/bias_startup.sp``).
   * - M6
     - Short reversing excursions give no token since the clock was gated, and the controller
       notes said that a faster input is not lost.
     - medium
     - No change to the gating. The shortest excursion that still gives both tokens is
       measured, and the notes are corrected.
     - Cases ``shortest_excursion_full`` and ``shortest_excursion_track`` of
       ``tb/controller_tb.sv``: every hold of 3.0 us or more past a level gave both tokens at
       four clock phases in both modes, and a shorter hold gave both or none with L right
       (model sets of all three corners). The figures are printed by the logic bench.

Hysteresis over the range
-------------------------

``make hysteresis-range`` ran the macro's trip bench (extracted leaves, no mismatch) at the
eight extremes of process, supply and temperature on commit f0ef7c5. Sides in mV:

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest side
     - Largest side
   * - slow, 1.08 V, 0 C (slow_cold)
     - 9.640
     - 10.620
   * - slow, 1.32 V, 0 C
     - 9.980
     - 10.735
   * - slow, 1.08 V, 70 C
     - 11.049
     - 12.328
   * - slow, 1.32 V, 70 C (slow_hot_high)
     - 11.537
     - 12.408
   * - fast, 1.08 V, 0 C
     - 9.372
     - 10.042
   * - fast, 1.32 V, 0 C
     - 9.595
     - 10.163
   * - fast, 1.08 V, 70 C (fast_hot_low)
     - 8.594
     - 9.319
   * - fast, 1.32 V, 70 C (fast_hot)
     - 8.785
     - 9.393

The largest side stays 3.59 mV below 16 mV and the smallest 4.59 mV above 4 mV. With alpha at
7/5 the same sweep gave 15.13 and 9.54 mV.

Runs
----

Each figure below is from the clean-clone CI run of commit f0ef7c5 (README). The block benches
(``review.toml``: comparator_op, comparator_ramp) ran on the slice's schematic wrapped with
the drawn slice's extracted wiring (``benches/wires.spice``) and bench-side bias diodes. The
macro figures (``prazo.toml``: trip, delay, power, wake, and ``review.toml``: wake_nobias,
which runs the controller in d_cosim) ran on the extractions of the drawn bank, bias block and
output stages, with the top cell's wiring from ``benches/top_wires.spice``. No figure includes
mismatch.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench and figure
     - tt
     - slow_cold
     - fast_hot
   * - R1
     - ``comparator_op`` diode node at the trip, level 0 and level 7 (V)
     - 0.389, 0.388
     - 0.482, 0.481
     - 0.282, 0.283
   * - R1
     - ``comparator_op`` hysteresis sides, smallest and largest (mV)
     - 10.35, 10.65
     - 9.65, 10.15
     - 8.75, 8.85
   * - R1
     - ``trip`` hysteresis sides of the macro, smallest and largest (mV)
     - 10.42, 11.13
     - 9.64, 10.62
     - 8.79, 9.39
   * - R2
     - ``comparator_op`` pair VSD at level 0, tail VDS at level 7 (V)
     - 0.190, 0.369
     - 0.136, 0.213
     - 0.248, 0.539
   * - R3
     - ``comparator_op`` slice power-down current (nA)
     - 0.075
     - 0.005
     - 3.76
   * - R3
     - ``power`` macro power-down current pd_na (nA)
     - 0.368
     - 
     - 17.1
   * - R4
     - ``comparator_ramp`` delay of one slice with 16 fF on A and B (us)
     - 0.808
     - 0.867
     - 0.701
   * - R4
     - ``delay`` worst of the macro's sixteen edges (us)
     - 0.807
     - 1.020
     - 0.686
   * - R5
     - ``wake_nobias`` READY and FAULT at the end of the run
     - READY 0, FAULT 1
     - READY 0, FAULT 1
     - READY 0, FAULT 1
   * - R6
     - ``wake`` wake-up time (us) and toggles after READY
     - 
     - 13.70, 0
     - 

Range crossings
---------------

``make corners`` ran each block's shortest bench once at the crossings that the
specification's supply, temperature and process ranges allow beyond the three sign-off
corners, on commit f0ef7c5 with the final layout: the ladder and the slice on their schematics
(the slice through ``benches/wires.spice``), the bias block on its extraction. fast_hot_low is
fast at 1.08 V and 70 C, slow_bcs is slow transistors with bcs passives at 1.08 V and 0 C, and
fast_wcs is fast transistors with wcs passives at 1.32 V and 70 C. Every review row held.

.. list-table::
   :header-rows: 1

   * - Bench and figure
     - slow_cold
     - fast_hot_low
     - slow_bcs
     - fast_wcs
   * - ``ladder_block`` ladder current (uA), tap 0 shift by the switch (mV)
     - 0.912, 0.238
     - 1.100, 0.258
     - 1.113, 0.290
     - 0.901, 0.157
   * - ``bias_block`` tail unit (uA), settling after EN_BIAS (us)
     - 0.308, 1.43
     - 0.318, 1.46
     - 0.310, 1.43
     - 0.323, 1.44
   * - ``comparator_op`` diode node at the trip, level 0 (V)
     - 0.482
     - 0.283
     - 0.482
     - 0.282
   * - ``comparator_op`` hysteresis sides, smallest and largest (mV)
     - 9.65, 10.15
     - 8.65, 8.85
     - 9.65, 10.15
     - 8.75, 8.85
   * - ``comparator_op`` pair VSD at level 0, tail VDS at level 7 (V)
     - 0.136, 0.213
     - 0.217, 0.332
     - 0.136, 0.213
     - 0.248, 0.539
   * - ``comparator_op`` slice power-down current (nA)
     - 0.005
     - 3.70
     - 0.005
     - 3.76
   * - ``sequencer_demo`` wake-up time (us), FAULT peak (V)
     - 13.20, 0.00
     - 13.20, 0.00
     - 13.20, 0.00
     - 13.20, 0.00

The nearest to a limit was the pair's VSD at level 0 at slow_cold and slow_bcs, 0.136 V
against the 0.118 V floor of R2, which the narrower diode loads of H1 brought down from
0.153 V. The comparator's figures are the same at slow_cold and slow_bcs, because the slice
holds no resistor or capacitor of the kit. The first run of ``make corners`` with
I_B = 0.625 uA stopped in the bias block's power-down operating point at slow_bcs (see Design
failures). After the bench was mended, slow_bcs became a corner of ``review.toml``, where
every review row holds in CI.

Notes on the results:

- R3 did not reproduce as planned. A scratch run of one slice with its header held on and its
  tail off, not kept as a bench, drew 2.8 nA at fast_hot rather than 27 nA, because the
  second-stage NMOS are short-device stacks and not long single devices. The header stays, so that every power-down path still crosses
  an off short-channel device.
- R4: with the first bias (I_B = 0.5 uA, I0 = 1 uA) the extracted macro's worst edge at
  slow_cold was 1.28 us (a rising output), against 1.05 us for one slice with the same
  latch-node loads, 0.83 us for one slice with the first 3 fF estimate, and 2 us in the
  specification. Traced with ``comparator_ramp`` at slow_cold in scratch runs that were not
  kept as benches: the bias lines from the bias block instead of bench diodes (0.831 us), a
  stiff reference instead of 70 kOhm (0.764 us), 1.2 pF more on VIN (0.825 us), and a ramp of
  60 us instead of 8 us (0.825 us) left the delay where it was, while 18 fF more on A and B
  raised it to 1.043 us. The cause is the wiring on the latch nodes of the drawn slice, about
  21 fF each of which 12 fF go to VSS. The rest of the gap to the macro's figure is the
  estimate of the static trip point. A third ramp at 0.04 mV/us on comparator 0 of the
  extracted macro, also a scratch run, put that point 0.04 mV above the two-rate estimate, so
  the macro's delay reads about 0.04 us long. I_B is now 0.625 uA (I0 was then 1.25 uA, and
  is 1.88 uA with the three-unit tail), which brings one slice back inside the plan's 1 us
  budget (see Design failures).
- R5: a copy with slice 7 clamped low in power-down like the others, run once at tt with
  ``wake_nobias``, ended with READY high and FAULT low (wake_us = 13.70), so the row
  ``dead_bank_ready`` catches that slip at tt. It is not a planted fault in sign-off, because
  the same copy stopped in its operating point at slow_cold (see Design failures). The logic
  side of R5 is planted as ``valid_code_ignores_bit7``, which the testbench catches.
- R6: at slow_cold the outputs settle about 0.2 us after EN_COMP (``wake_slow_cold.png``), and
  at every corner READY rises on the earliest cycle that the counts allow, so the wake-up time
  is set by the sequencer alone. N_SETTLE stays at 3 cycles, more than twice that settling.
  With VIN 2 mV above level 3, inside that comparator's hysteresis, slice 3 powers up low at
  slow_cold and the code settles at 00000111. That is a valid code, and within the hysteresis
  of VIN. The wake bench's operating point once converged only through ngspice's transient
  fallback, because the powered-down slices' inner nodes are held by leakage alone. A 1 TOhm
  shunt on every node of that bench now lets it converge by gmin stepping (see Design
  failures), and the ``prazo.toml`` run shows no transient fallback in any bench.
