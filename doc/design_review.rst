Design review
=============

The plan was reviewed before any circuit was designed, by reviewers who had only the
specification and the plan. Their findings were worked by hand from the kit's process
figures, and each was fixed in the plan before the first circuit. A second set of cases
came later from a reading of the plan and the specification, with no simulation. The table
keeps every finding with the run or test that covers it and that run's result.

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
       by unit count. Each unit became a stack of five 0.5 um devices, because long single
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
     - Not built yet. The rule stands in the pending row ``layout.bank``.
   * - S2
     - If pd_na is the algebraic sum of the source currents, a ladder left on in power-down
       sends 1 uA out of VREFH and back into VREFL, and the two cancel.
     - high
     - pd_na adds the mean current that each of VDD, VREFH and VREFL delivers, counting a
       source that absorbs current as zero.
     - Test ``power-ladder-cannot-cancel`` in ``tests/measure.test``, with 1 uA from VREFH into
       VREFL. Result: pd_na = 1100 nA for 100 nA from VDD, as it must.

Runs
----

Each figure below is from one run of ``signoff sim CONFIG BENCH --corner CORNER`` on the
schematic with estimated wire loads and no mismatch. The block benches use bench-side bias
diodes, the macro benches the whole macro.

.. list-table::
   :header-rows: 1

   * - Case
     - Bench and figure
     - tt
     - slow_cold
     - fast_hot
   * - R1
     - ``comparator_op`` diode node at the trip, level 0 and level 7 (V)
     - 0.345, 0.345
     - 0.450, 0.449
     - 0.225, 0.226
   * - R1
     - ``comparator_op`` hysteresis sides, smallest and largest (mV)
     - 12.15, 12.35
     - 11.45, 11.75
     - 8.95, 8.95
   * - R1
     - ``trip`` hysteresis sides of the macro, smallest and largest (mV)
     - 12.12, 12.69
     - 11.33, 12.08
     - 8.91, 9.49
   * - R2
     - ``comparator_op`` pair VSD at level 0, tail VDS at level 7 (V)
     - 0.225, 0.377
     - 0.159, 0.220
     - 0.295, 0.548
   * - R3
     - ``comparator_op`` slice power-down current (nA)
     - 0.076
     - 0.005
     - 3.75
   * - R3
     - ``power`` macro power-down current pd_na (nA)
     - 0.469
     - 0.030
     - 24.2
   * - R4
     - ``comparator_ramp`` delay of one slice (us)
     - 0.707
     - 0.830
     - 0.617
   * - R4
     - ``delay`` worst of the macro's sixteen edges (us)
     - 0.743
     - 1.185
     - 0.523
   * - R5
     - ``wake_nobias`` READY and FAULT at the end of the run
     - READY 0, FAULT 1
     - READY 0, FAULT 1
     - READY 0, FAULT 1
   * - R6
     - ``wake`` wake-up time (us) and toggles after READY
     - 13.70, 0
     - 13.70, 0
     - 13.70, 0

Notes on the results:

- R3 did not reproduce as planned. A scratch run of one slice with its header held on and its
  tail off, not kept as a bench, drew 2.8 nA at fast_hot rather than 27 nA, because the
  second-stage NMOS are short-device stacks and not long single devices. The header stays, so that every power-down path still crosses
  an off short-channel device.
- R4: the macro's worst edge at slow_cold (1.185 us, a rising output) is slower than the
  single slice (0.830 us) and over the plan's 1 us budget, though inside the specification's
  2 us. The falling edges take 0.59 to 0.63 us there. The cause of the difference has not
  been traced yet.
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
  of VIN. Sign-off notes that the wake bench's operating point converges only through
  ngspice's transient fallback. The macro is powered down at that point, and EN_BIAS rises
  about 5 us later.
