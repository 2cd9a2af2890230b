Prazo datasheet
===============

Prazo is a level-crossing converter macro for IHP SG13G2. Eight continuous-time comparators
compare the amplified ECG (VIN) with eight levels from a resistor ladder, 0.12 V to 0.40 V in
40 mV steps. Their outputs form a thermometer code, and every crossing of a level toggles
exactly one output. Nothing in the signal path is clocked, so a flat input costs only bias
current. A wake-up sequencer powers the macro up in order and raises READY once the code is
valid and settled. Powered down, the macro draws leakage alone.

The comparator bank (the ladder, the eight comparators and the wires between them) is drawn
as one cell. The macro figures in this sheet come from the bank's extraction with the bias
block and the output stages from their schematics, and the block figures from the
schematics with the drawn blocks' extracted wiring as loads. No figure includes mismatch
unless it says so. Each table names its run.

Operation
---------

The ladder is seven segments of 40 kOhm in rppd between VREFH and VREFL, with an NMOS switch at
the VREFL end. Tap k feeds comparator k.

Each comparator has a PMOS input pair on a 1.25 uA tail, with VIN on one side and its tap on the
other. The pair runs in weak inversion and its n-well sits at VDD. Its loads are NMOS diodes
and cross-coupled NMOS in the ratio 7/5, counted in unit fingers. The latch formed by the
cross-coupled loads flips where the pair's current ratio reaches 7/5, so each side of the
hysteresis is close to n·UT·ln(7/5), a layout ratio times a thermal voltage. Each load is a
stack of five 0.5 um devices, which keeps the higher threshold of a short channel. This holds
the diode node near 0.2 V or more at fast_hot, where a long single device would let the off
side conduct and the hysteresis collapse. A second stage turns the latch state into a
rail-to-rail signal, and an inverter starved to 0.31 uA from each rail drives the output.

The bias block takes I_B = 0.625 uA through a low-voltage cascoded PMOS diode and gives the tail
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
     - I_B of 0.625 uA pulled out of the pin by an external sink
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
     - 8 comparators, 0.4 mV/us ramp
     - 12.88
     - 12.06
     - 9.74
     - mV
   * - Hysteresis, largest side
     - 8 comparators, 0.4 mV/us ramp
     - 13.48
     - 12.89
     - 10.34
     - mV
   * - Delay, worst edge
     - 1 mV/us ramp from the static trip point, one cell input load
     - 0.855
     - 1.236
     - 0.713
     - us
   * - Level crossings in error
     - 1 kHz sine, 0.08 V to 0.44 V, two periods
     - 0
     - 0
     - 0
     - toggles
   * - Wake-up to READY
     - 1 MHz clock, VIN 2 mV above level 3
     - 
     - 13.70
     - 
     - us
   * - Toggles after READY
     - static VIN
     - 
     - 0
     - 
     - toggles
   * - Active power
     - worst static VIN (0.08 V), with ladder and I_B
     - 18.70
     - 
     - 21.24
     - uW
   * - Active power
     - static VIN of 0.26 V and 0.44 V
     - 16.05, 13.99
     - 
     - 18.21, 15.89
     - uW
   * - Power-down current
     - supply and references
     - 0.46
     - 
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
     - 1.244
     - 1.232
     - 1.262
     - uA
   * - Tap 0 shift by the switch
     - 
     - 0.19
     - 0.24
     - 0.19
     - mV
   * - Bias lines settled to 1%
     - after EN_BIAS
     - 1.31
     - 1.31
     - 1.34
     - us
   * - Output rise, fall
     - one sg13g2 cell input
     - 14, 17
     - 13, 15
     - 17, 19
     - ns

The trip-point sigma over 30 fixed-seed mismatch samples at slow_cold is 1.74 mV to 3.10 mV
over the sixteen trip points (limit 6 mV), from the extracted bank in one run of ``signoff
run signoff/prazo.toml``.

The macro rows come from that run of ``prazo.toml`` (benches trip, delay, crossing, wake and
power), at the corners that each row names. The ladder, tail, bias and output rows come from
the block benches of ``review.toml`` (ladder_block, comparator_op, bias_block,
outstage_block), each run once at each corner with ``signoff sim`` on the schematics. Trip
points are taken from ramps of 0.4 mV/us and lie about 0.5 mV beyond the static ones at
slow_cold. The delay runs from static trip points estimated from the 0.4 mV/us and 1 mV/us
ramps, an estimate that reads about 0.04 us long at slow_cold.

Plots
-----

The plots are made by ``scripts/plots.tcl`` (``make plots``) from one ``signoff sim`` run
each on the extracted bank: ``crossing`` at tt, ``wake`` at slow_cold and ``trip`` at the
three corners. In the wake-up, OUT3 to OUT6 pulse high for about 0.3 us as the slices power
up, well before READY, which waits for two equal valid codes after the settling count.

.. image:: crossing_tt.png

.. image:: hysteresis.png

.. image:: wake_slow_cold.png

Layout
------

The bank is one cell of 328 um by 78 um (25,584 um² by signoff's area figure), drawn by
``layout/bank.tcl`` from the slice (``layout/slice.tcl``) and the ladder
(``layout/ladder.tcl``). The ladder is one row of 28 unit rppd bars at a 10 um pitch with a
dummy at each end. The slices stand above it at a 40 um pitch, each over its own segment, so
tap k rises straight into slice k's reference input. VIN runs as a Metal3 bus between the
ladder and the slices. In each slice the header, tail and input pair sit at the VDD edge
next to the ladder. The pair is split into 5u/2u units in the order dummy, M1, M2, M2, M1,
dummy in one n-well, and the load stacks of A and B are mirror images about the slice's
centre line. The outputs leave at the far edge.

.. image:: bank_layout.png

The picture is made by ``layout/png.py`` from ``build/layout/bank.gds`` (``make plots``).

Operating range
---------------

Each block's shortest bench ran once at the crossings of the specification's ranges beyond
the three sign-off corners (``make corners``): slow at 1.08 V and 0 C, fast at 1.08 V and
70 C, slow transistors with bcs passives at 1.08 V and 0 C, and fast transistors with wcs
passives at 1.32 V and 70 C. Every review row held at each of them. The closest was the
diode node at the trip at fast and 1.08 V, 0.240 V against the 0.2 V floor. The results are
listed in the design review. The review configuration holds its rows at the slow
transistors with bcs passives in CI as well.

Not yet characterised
---------------------

- The model's agreement with the transistors, because there is no model yet.
- The bias block and the output stages after extraction, because they are not drawn.
