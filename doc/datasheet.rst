Prazo datasheet
===============

Prazo is a level-crossing converter macro for IHP SG13G2. Eight continuous-time comparators
compare the amplified ECG (VIN) with eight levels from a resistor ladder, 0.12 V to 0.40 V in
40 mV steps. Their outputs form a thermometer code, and every crossing of a level toggles
exactly one output. Nothing in the signal path is clocked, so a flat input costs only bias
current. A wake-up sequencer powers the macro up in order and raises READY once the code is
valid and settled. Powered down, the macro draws leakage alone.

Every figure in this sheet comes from the schematic with estimated wire loads and no
mismatch, unless it says otherwise. Nothing is drawn yet, so no figure is from an extracted
layout.

Operation
---------

The ladder is seven segments of 40 kOhm in rppd between VREFH and VREFL, with an NMOS switch at
the VREFL end. Tap k feeds comparator k.

Each comparator has a PMOS input pair on a 1 uA tail, with VIN on one side and its tap on the
other. The pair runs in weak inversion and its n-well sits at VDD. Its loads are NMOS diodes
and cross-coupled NMOS in the ratio 7/5, counted in unit fingers. The latch formed by the
cross-coupled loads flips where the pair's current ratio reaches 7/5, so each side of the
hysteresis is close to n·UT·ln(7/5), a layout ratio times a thermal voltage. Each load is a
stack of five 0.5 um devices, which keeps the higher threshold of a short channel. This holds
the diode node near 0.2 V or more at fast_hot, where a long single device would let the off
side conduct and the hysteresis collapse. A second stage turns the latch state into a
rail-to-rail signal, and an inverter starved to 0.25 uA from each rail drives the output.

The bias block takes I_B = 0.5 uA through a low-voltage cascoded PMOS diode and gives the tail
line and the two starve lines. It has no amplifier and no self-biased loop, so it needs no
stability or start-up analysis.

Power-down and wake-up
----------------------

EN_BIAS, EN_LADDER and EN_COMP are active high. With EN_BIAS low the IBIAS path is open and
every bias line sits at its rail. With EN_LADDER low the ladder carries no current and every
tap rises to VREFH. With EN_COMP low each slice is cut from VDD by a short-channel PMOS header,
and the output stages hold the power-down pattern (OUT7 high, OUT0 to OUT6 low) through
transmission gates, never against a driver. The pattern is not a thermometer code, so a bank
that never wakes cannot raise READY.

The sequencer raises EN_BIAS after WAKE, EN_LADDER N_BIAS cycles later and EN_COMP N_LADDER
cycles after that. After N_SETTLE more cycles it raises READY on the first cycle on which the
synchronised code has been the same valid thermometer code on two successive samples. If no
READY comes within N_TIMEOUT cycles of EN_COMP it raises FAULT instead. WAKE low drops READY
and EN_COMP together, then EN_LADDER and then EN_BIAS, one cycle apart.

.. list-table:: Sequencer parameters
   :header-rows: 1

   * - Parameter
     - Value
     - Unit
   * - N_BIAS
     - 4
     - cycles
   * - N_LADDER
     - 1
     - cycle
   * - N_SETTLE
     - 3
     - cycles
   * - N_TIMEOUT
     - 32
     - cycles

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 V to 1.32 V
   * - VIN
     - in
     - 0.08 V to 0.44 V, from a 10 kOhm source
   * - VREFH, VREFL
     - in
     - 0.40 V and 0.12 V, each through 100 Ohm
   * - IBIAS
     - in
     - I_B of 0.5 uA pulled out of the pin by an external sink
   * - EN_BIAS, EN_LADDER, EN_COMP
     - in
     - active-high enables
   * - OUT0 to OUT7
     - out
     - OUTk high while VIN is above level k, one sg13g2 cell input each

Characteristics
---------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Condition
     - tt
     - slow_cold
     - fast_hot
     - Unit
   * - Supply
     - 
     - 1.2
     - 1.08
     - 1.32
     - V
   * - Temperature
     - 
     - 27
     - 0
     - 70
     - C
   * - Hysteresis, smallest side
     - 8 comparators, 0.1 mV/us ramp
     - 12.12
     - 11.33
     - 8.91
     - mV
   * - Hysteresis, largest side
     - 8 comparators, 0.1 mV/us ramp
     - 12.69
     - 12.08
     - 9.49
     - mV
   * - Delay, worst edge
     - 1 mV/us ramp, one cell input load
     - 0.743
     - 1.185
     - 0.523
     - us
   * - Level crossings in error
     - 1 kHz sine, 0.08 V to 0.44 V, two periods
     - 0
     - 0
     - 0
     - toggles
   * - Wake-up to READY
     - 1 MHz clock, VIN 2 mV above level 3
     - 13.70
     - 13.70
     - 13.70
     - us
   * - Toggles after READY
     - static VIN
     - 0
     - 0
     - 0
     - toggles
   * - Active power
     - static VIN of 0.26 V, with ladder and I_B
     - 13.11
     - 11.35
     - 14.89
     - uW
   * - Power-down current
     - supply and references
     - 0.47
     - 0.03
     - 24.2
     - nA
   * - Ladder current
     - 
     - 0.999
     - 0.912
     - 1.100
     - uA
   * - Tail current a slice
     - 
     - 0.997
     - 0.988
     - 1.012
     - uA
   * - Tap 0 shift by the switch
     - 
     - 0.19
     - 0.24
     - 0.19
     - mV
   * - Bias lines settled to 1%
     - after EN_BIAS
     - 1.48
     - 1.49
     - 1.50
     - us
   * - Output rise, fall
     - one sg13g2 cell input
     - 18, 21
     - 16, 19
     - 21, 24
     - ns

The trip-point sigma over 30 fixed-seed mismatch samples at slow_cold is 2.21 mV to 3.36 mV
over the sixteen trip points (limit 6 mV), from one run of ``signoff sim signoff/prazo.toml
trip --corner slow_cold`` on the schematic.

The macro rows come from ``prazo.toml`` (benches trip, delay, crossing, wake and power), and
the ladder, tail, bias and output rows from the block benches of ``review.toml`` (ladder_block,
comparator_op, bias_block, outstage_block), each run once at each corner with ``signoff sim``.
Trip points are taken from ramps of 0.1 mV/us and lie an estimated 0.15 mV beyond the static
ones.

Plots
-----

The plots are made by ``scripts/plots.tcl`` (``make plots``) from the runs named in their
titles.

.. image:: crossing_tt.png

.. image:: hysteresis.png

.. image:: wake_slow_cold.png

Not yet characterised
---------------------

- Every figure after extraction, because nothing is drawn.
- The model's agreement with the transistors, because there is no model yet.
- The crossings of the operating range outside the three sign-off corners (slow and cold,
  fast and hot at 1.08 V, passives against transistors).
