Prazo datasheet
===============

Prazo is a level-crossing converter macro for IHP SG13G2. Eight continuous-time comparators
compare the amplified ECG (VIN) with eight levels from a resistor ladder, 0.12 V to 0.40 V in
40 mV steps. Their outputs form a thermometer code, and every crossing of a level toggles
exactly one output. Nothing in the signal path is clocked, so a flat input costs only bias
current. A controller powers the macro up in order, raises READY once the code is valid and
settled, and then gives an UP or DN token with the new level at every crossing. In FULL mode
all eight comparators are on. In TRACK mode only the two that bracket VIN are on, and the
macro's awake power falls from about 24 uW to about 7 uW at tt. Powered down, the macro draws
leakage alone.

The whole macro is drawn: the comparator bank (the ladder, the eight comparators and the wires
between them), the bias block and the output stage are leaf cells, and the top cell
``prazo`` places them and draws only wires. The macro figures in this sheet come from the
leaves' extractions with the top cell's wiring added, one row from the whole macro's
extraction, and the block figures from the schematics with the drawn blocks' extracted
wiring as loads. A real-number SystemVerilog model
of the macro serves the chip's own simulations and long records. No figure includes mismatch
unless it says so. Each table names its run and says whether it comes from the extracted
layout, the schematic or the model.

Operation
---------

The ladder is seven segments of 40 kOhm in rppd between VREFH and VREFL, with an NMOS switch at
the VREFL end. Tap k feeds comparator k.

Each comparator has a PMOS input pair on a tail of three units of I_B (1.88 uA), with VIN on
one side and its tap on the other. The pair runs in weak inversion and its n-well sits at VDD.
Its loads are NMOS diodes and cross-coupled NMOS in the ratio 4/3, three and four unit
fingers of 0.2 um. The latch formed by the cross-coupled loads flips where the pair's current
ratio reaches 4/3, so each side of the hysteresis is close to n·UT·ln(4/3), a layout ratio
times a thermal voltage. The ratio was 7/5 at first, which put the largest side within 0.9 mV
of 16 mV at slow, 1.32 V, 70 C. Each load is a stack of five 0.5 um devices, which keeps the
higher threshold of a short channel. This holds the diode node near 0.2 V or more at
fast_hot, where a long single device would let the off side conduct and the hysteresis
collapse. A second stage turns the latch state into a rail-to-rail signal, and an inverter
starved to 0.31 uA from each rail drives the output.

The bias block takes I_B = 0.625 uA through a PMOS diode of one tail unit and gives the tail
line, whose units carry I_B, and the two starve lines, whose units carry I_B/2. A follower
drives the tail line during the bias count, so that the lines settle well inside it at I_B/4
too (Bias block).

Power-down and wake-up
----------------------

EN_BIAS, EN_LADDER and EN_COMP0 to EN_COMP7 are active high. With EN_BIAS low the IBIAS path
is open and every bias line sits at its rail. With EN_LADDER low the ladder carries no current
and every tap rises to VREFH. With EN_COMPk low slice k is cut from VDD by a short-channel
PMOS header, and its output stage holds its power-down level (high for OUT7, low for the
others) through a transmission gate, never against a driver. With every slice off the pattern
is not a thermometer code, so a bank that never wakes cannot raise READY. A slice that is off
draws leakage alone, while the bias block and the ladder keep the other slices ready.

The sequencer raises EN_BIAS after WAKE, EN_LADDER N_BIAS cycles later and EN_COMP N_LADDER
cycles after that. Its EN_COMP turns on every slice. After N_SETTLE more cycles it raises
READY on the first cycle on which the synchronised code has been the same valid thermometer
code on two successive samples. If no READY comes within N_TIMEOUT cycles of EN_COMP it
raises FAULT instead. WAKE low drops READY and EN_COMP together, then EN_LADDER and then
EN_BIAS, one cycle apart.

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

With the default counts and a macro that settles within N_SETTLE, READY rises 13 clock edges
after the edge that first samples WAKE high. Two of them are WAKE's synchroniser, and the code
is sampled through a synchroniser of its own, so READY always reflects a code that was stable
for two cycles. FAULT rises exactly N_TIMEOUT edges after EN_COMP when no such code appears.

.. list-table:: Sequencer timing at 1 MHz, edges after the first that samples WAKE high
   :header-rows: 1

   * - Output
     - Rises on edge
     - Falls after WAKE low
   * - EN_BIAS
     - 2
     - 4 edges
   * - EN_LADDER
     - 6
     - 3 edges
   * - EN_COMP
     - 7
     - 2 edges
   * - READY
     - 13, or later while the code settles
     - 2 edges
   * - FAULT
     - 39, if no READY
     - 2 edges

The counts come from ``tb/sequencer_tb.sv``, which checks every one of them around the macro
model. The specification's wake-up rows run the sequencer alone in the wake bench. In the
chip the sequencer sits inside the controller, whose outputs pass one more flop. There every
enable and FAULT come one edge later than in the table above, and READY two edges later (15),
because the sequencer inside waits one more cycle so that the first counted sample still lies
N_SETTLE cycles after the slices' enables.

.. include:: controller.rst

Bias block
----------

The block copies I_B into three lines, each a gate line of unit devices in the slices and the
output stages. Every branch is opened by a short-channel switch while EN_BIAS is low, and
PMOS clamps hold VBP and VSP at VDD and an NMOS clamp holds VSN at VSS.

.. list-table:: Bias lines
   :header-rows: 1

   * - Line
     - Loads
     - Unit
     - Unit current
     - Set by
   * - VBP
     - 24 slice tail units (three a slice), about 0.8 pF
     - PMOS 1u/4u
     - I_B
     - one diode unit for I_B
   * - VSN
     - 8 output-stage NMOS starve units, 0.15 pF
     - NMOS 0.5u/4u
     - I_B/2
     - two VBP units in series into one VSN diode of 0.57u/4u
   * - VSP
     - 8 output-stage PMOS starve units, 0.3 pF
     - PMOS 1u/4u
     - I_B/2
     - one VSN sink of 0.57u/4u, cascoded to the VSN diode's VDS, into one VSP diode unit

We use a plain PMOS diode for I_B. Between its own VSG and the tails' 0.3 V of VSD a 1u/4u unit
changes its current by less than 1.2% at both bench currents and every corner (a scratch run
of one diode and one tail unit at each setting and corner), so a cascode
buys nothing on VBP, and a cascode bias either scales with I_B (the earlier level shift through
240 kOhm) or closes a loop that needs a start-up circuit. With no cascode there is no loop at
all, and the block starts whenever I_B arrives. The IBIAS pin sits one VSG below VDD less the
drop of the narrow input switch. With the earlier diode of two units it lay from 0.45 V at
slow_cold and I_B to 0.89 V at fast_hot and I_B/4, inside the 0.3 V to VDD − 0.4 V over which
the bench's sink holds its setting. The pin voltage of the one-unit diode was not recorded. In
the block runs of the committed parameter sets the sink pulled within 1% of its setting at
both settings and all three corners (``current_reference``, Macro model).

The NMOS units have no such luck. At equal gate voltage a 0.5u/4u unit at half the supply
carries 4.5 to 20.7% more than one at its own VGS, most at fast_hot and I_B/4 (the same scratch
run), and a diode's
VDS cannot be raised above its VGS within one branch. The VSN diode and the VSP sink are
therefore drawn 0.57 um wide, which centres the error of the VSN unit over the corners and both
settings. The VSP sink runs at the VSN diode's VDS through a cascode biased from a stacked
diode, so VSP carries I_B/2 regardless.

Fast start
~~~~~~~~~~

From the clamps VBP must fall by one VSG with 0.8 pF on it, which takes about 3 us on I_B/4
alone. The kick (EN_BIAS high and EN_LADDER low, from a NOR gate inside the block) lasts
exactly the N_BIAS count at every corner and setting. During the kick:

- a transmission gate separates the diode from VBP, so that the diode settles on its own
  small node in a few hundred nanoseconds;
- a one-stage OTA in unity gain drives VBP to the diode's voltage. Its tail is a copy of I_B
  scaled to about 2 I_B and each load is one tail unit, so the loads sit at the diode's density
  and the follower has no systematic offset. It drives VBP through a switch of about 200 kOhm,
  so that VBP cannot follow the diode node's dip when the input switch first closes;
- the OTA's inputs reach the diode through a switch of their own, which opens with the kick,
  so that the dying pair leaves its charge on that node and not on the lines.

At EN_LADDER the follower stops and the diode takes VBP again. The VSN mirror takes its gate
from VBP, so VSN and VSP follow VBP with no overshoot. The controller drops EN_LADDER one cycle
before EN_BIAS, and the kick runs again in that cycle, which holds the lines where they are
and costs about 2 I_B for 1 us. In power-down the kick is low whatever EN_LADDER does, so
EN_LADDER alone draws no current.

Results
~~~~~~~

The rows of ``signoff/bias.toml`` on the drawn block's extraction, from the clean-clone CI run
of commit c767777 (README, Running it), which ended in SIGNOFF PASS. ``make signoff`` on commit
9249894 gave the same unit and line errors.

.. list-table:: Bias block rows (extracted)
   :header-rows: 1

   * - Row
     - Limit
     - Setting
     - tt
     - slow_cold
     - fast_hot
   * - bias_unit_currents: worst unit error, tail units from I_B and starve units from I_B/2 (%)
     - at most 20
     - I_B
     - 3.44
     - 9.51
     - 1.96
   * -
     -
     - I_B/4
     - 4.98
     - 4.33
     - 13.54
   * - bias_startup: worst line error when EN_COMPk rises, 5 us after EN_BIAS (%)
     - at most 1
     - I_B
     - 0.0016
     - 0.0026
     - 0.0016
   * -
     -
     - I_B/4
     - 0.0018
     - 0.0009
     - 0.0265
   * - bias_startup_late: the same, I_B arriving 1 us after EN_BIAS (%)
     - at most 1
     - I_B
     - 0.0016
     - 0.0026
     - 0.0016
   * -
     -
     - I_B/4
     - 0.0004
     - 0.0088
     - 0.0254
   * - bias_kick_overshoot: farthest excursion past the final value (%)
     - at most 1
     - I_B
     - 0.00000003
     - 0.00000003
     - 0.020
   * - bias_clamps: lines from their rails in power-down (mV)
     - at most 10
     - I_B
     - 0.00016
     - 0.00009
     - 0.0017
   * - bias_pd_current: supply current with EN_BIAS low, EN_LADDER low or high (nA)
     - at most 60
     - I_B
     - 0.12
     - 0.04
     - 2.85

A line's error is its distance from its final value, read over the last 4 us of a 42 us run,
over its step from its clamp rail. The start-up bench (``benches/bias_startup.sp``) also
wakes the block with I_B arriving 0.5 us after EN_LADDER, when the kick is over. We chose 1 us
for the late row because the chip's I_B source is woken with the macro and may start within a
controller cycle of EN_BIAS, and the case after the kick shows the lines starting on the diode
alone. In ``signoff run signoff/bias.toml`` on commit a9f6b4f, before the one-unit VBP diode
and the two-unit series VSN mirror, the worst unit was the VSN unit in five of the six cases,
and the lines came within 1% 1.47 to 1.85 us after a late I_B at I_B and 2.81 to 3.44 us at
I_B/4. Those figures were not recorded for the block as it stands.

The review's block bench (``bias_block`` of ``review.toml``, extracted block) gives the lines'
currents within 1% 0.97, 1.23, 1.23 and 0.85 us after EN_BIAS at tt, slow_cold, slow_bcs and
fast_hot in the CI run of c767777, against the 4 us of row ``bias_settling``. On commit
a9f6b4f the same bench drew 1.255 uA from VDD at tt and I_B (2.01 I_B) and 0.315 uA at I_B/4
(2.02 I_B), I_B itself included.

Each line's ratio to I_B is one device count. Changing it costs:

- tail units: three units of I_B a slice, from one diode unit, hold the delay at I_B/4 and
  cost 7.0 uW in FULL mode and 1.5 uW in TRACK mode at tt and I_B over the four units of I_B/2
  of the earlier design (README). The VSN mirror takes I_B/2 from two VBP units in series;
- starve units at I_B, two VSN mirror units and two VSP sinks: the output stages draw no static
  current, so the cost is the two branches, I_B more in the block (3 I_B in all, 0.75 uW at
  tt and I_B), and VSN and VSP settle twice as fast;
- the kick's tail, the ratio of its 2u/4u device to its 1.14u/4u diode: current only during
  the kick.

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
   * - EN_BIAS, EN_LADDER
     - in
     - active-high enables
   * - EN_COMP0 to EN_COMP7
     - in
     - active-high enable of slice k and its output stage
   * - OUT0 to OUT7
     - out
     - OUTk high while VIN is above level k, one sg13g2 cell input each, 50 fF at most with routing

.. list-table:: Operating conditions
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
     - Unit
   * - VDD
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - 0
     - 27
     - 70
     - C
   * - VIN
     - 0.08
     - 
     - 0.44
     - V
   * - VREFL, VREFH
     - 
     - 0.12, 0.40
     - 
     - V
   * - I_B
     - 
     - 0.625
     - 
     - uA
   * - Sequencer clock
     - 
     - 1
     - 
     - MHz

The model's parameters hold at the typical I_B. The model warns outside half to twice that
current and gives unknown outputs there, because the slices are not characterised there.

Specification
-------------

The macro's rows of the specification for the design as it stands come from ``make signoff``
on commit 9249894, and the trip-point sigmas from the 30-sample Monte Carlo of the trip bench
at slow_cold that followed it (README, Results). The macro rows simulate the extractions of
the drawn bank, bias block and output stages, with the top cell's wiring from its own
extraction (``benches/top_wires.spice``), and all eight slice enables driven together. The
trip-point sigma rows are the sigma of 30 fixed-seed mismatch samples at slow_cold (marked σ).
The model row compares the model with the macro at each corner.

.. list-table:: Macro rows of the specification, ``make signoff`` on commit 9249894
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - Unit
     - From
   * - trip_sigma_up0 to trip_sigma_up7, trip_sigma_down0 to trip_sigma_down7
     - at most 6
     -
     - σ 2.18 to 2.97
     -
     - mV
     - macro, extracted bank
   * - hysteresis_min
     - at least 4
     - 11.19
     - 10.19
     - 9.52
     - mV
     - macro, extracted bank
   * - hysteresis_max
     - at most 16
     - 12.05
     - 11.55
     - 10.17
     - mV
     - macro, extracted bank
   * - crossings_typical, crossings
     - at most 0
     - 0
     - 0
     - 0
     - toggles
     - macro, extracted bank
   * - delay
     - at most 2
     - 0.753
     - 0.990
     - 0.625
     - us
     - macro, extracted bank
   * - wake_time
     - at most 20
     -
     - 13.70
     -
     - us
     - macro, extracted bank
   * - wake_toggles
     - at most 0
     -
     - 0
     -
     - toggles
     - macro, extracted bank
   * - active_power
     - at most 35
     - 24.36
     -
     -
     - uW
     - macro, extracted bank
   * - pd_current
     - at most 500
     -
     -
     - 17.5
     - nA
     - macro, extracted bank
   * - pd_current_typical
     - at most 100 (stretch)
     - 0.40
     -
     -
     - nA
     - macro, extracted bank
   * - model_agreement
     - at most 3
     - 0.190
     - 0.236
     - 0.172
     - mV
     - model against the macro, extracted bank

The table below is of the design before the three-unit tail and the redrawn bias block. It
gives every row of the specification, each trip point's sigma among them, from the clean-clone
CI run of commit cdb27e1. Its sequencer rows judge the sequencer's testbench and the routed
controller that holds it, which the tail and the bias block do not touch. They run once, with
no process corner, and are listed under tt.

.. include:: spec_table.rst

Characteristics
---------------

Block and macro figures beyond the specification's rows, from the runs named below the table.

.. list-table:: Characteristics, the power rows, the bias rows and the whole macro's delay of the design as it stands, the rest before the three-unit tail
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
     - 10.42
     - 9.64
     - 8.79
     - mV
   * - Hysteresis, largest side
     - 8 comparators, 0.4 mV/us ramp
     - 11.13
     - 10.62
     - 9.39
     - mV
   * - Delay, worst edge
     - 1 mV/us ramp from the static trip point, one cell input load
     - 0.808
     - 1.021
     - 0.686
     - us
   * - Delay, worst edge, whole drawn macro
     - 1 mV/us ramp, 50 fF on each OUTk
     - 0.773
     - 0.832
     - 0.714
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
     - 24.36
     - 
     - 27.50
     - uW
   * - Active power
     - static VIN of 0.26 V and 0.44 V
     - 21.66, 19.57
     - 
     - 24.26, 21.77
     - uW
   * - Power-down current
     - supply and references
     - 0.40
     - 
     - 17.5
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
     - 1.259
     - uA
   * - Tap 0 shift by the switch
     - 
     - 0.19
     - 0.24
     - 0.19
     - mV
   * - Bias lines settled to 1%
     - after EN_BIAS, drawn bias block
     - 0.97
     - 1.23
     - 0.85
     - us
   * - Bias unit current error
     - drawn bias block, worst unit, tail units from I_B and starve units from I_B/2
     - 3.44
     - 9.51
     - 1.96
     - %
   * - Output edge, slowest 10 to 90%
     - drawn output stage, one sg13g2 cell input
     - 22.2
     - 20.5
     - 24.3
     - ns
   * - Active power, TRACK mode
     - two slices on, worst window, VIN midway between their levels, with ladder and I_B
     - 6.64
     - 
     - 
     - uW
   * - Token errors, TRACK mode
     - VIN 0.08 V to 0.44 V and back at 2 mV/us, 16 tokens
     - 0
     - 0
     - 0
     - tokens
   * - Wake-up to READY through the controller
     - VIN at 0.08 V
     - 15.70
     - 15.70
     - 15.70
     - us

The power rows come from the power and track_power benches of ``prazo.toml`` and the bias unit
error from ``signoff/bias.toml``. The figures at tt at the worst static input, in FULL and in
TRACK mode, the power-down currents and the bias unit error are rows of ``make signoff`` on
commit 9249894, and the clean-clone CI run of commit c767777 (README, Running it) gave the
same. The active power at fast_hot and at VIN of 0.26 V and 0.44 V was read from the power
bench's log in that CI run, which also gave the bias settling from the review's
``bias_block`` bench and the whole macro's delay from ``macro.toml`` on its folded extraction.

The other rows, of the design before the three-unit tail, come from the clean-clone CI run of
commit f0ef7c5, and the CI run of commit bd9827c gave the same figure for every row that both
ran. Their macro rows come from ``prazo.toml`` (benches trip, delay, crossing and wake, and
tracking for the tokens and the wake-up through the controller, read from its READY) at the
corners that each row names. The ladder and tail rows come from the block benches of
``review.toml`` (ladder_block, comparator_op) on the schematics, and the output edge row from
``outstage.toml`` on the drawn cell.

Trip points are taken from ramps of 0.4 mV/us and lie about 0.5 mV beyond the static ones at
slow_cold. The delay runs from static trip points estimated from the 0.4 mV/us and 1 mV/us
ramps, an estimate that reads about 0.04 us long at slow_cold.

Bias current setting
--------------------

I_B is the chip's to set, from 0.156 uA (I_B/4) to 0.625 uA, and it must be static while READY
is high. The macro is signed off at 0.625 uA, and CI holds at I_B/4 the rows that a change can
break (``signoff/lowbias.toml``). Unless a figure names another run, the figures below come
from ``make signoff`` on commit 9249894 (README, Results), which ran ``signoff/prazo.toml`` at
0.625 uA and ``signoff/lowbias.toml`` at 0.156 uA on the extracted leaves.

- Power scales with I_B. FULL mode falls from 24.36 uW to 6.49 uW at tt and TRACK mode from
  6.64 uW to 1.90 uW.
- Delay grows as I_B falls, from 0.990 us to 1.462 us at slow_cold under a 1 mV/us ramp, with
  one sg13g2 cell input on each OUTk. With 50 fF on each OUTk the delay at I_B/4 exceeds
  1.5 us at slow_cold, within the specification's 2 us.
- The power-up pulse of a joining slice grows as well, from at most 0.098 us to at most
  0.276 us with one sg13g2 cell input on OUTk (``make slice-join`` on commit c7b7c0c, before
  the three-unit tail, Controller). With that load N_SLICE = 3 holds twice that margin at
  I_B/4. With 50 fF on OUTk at I_B/4 the pulse is longer than half of the 1 us, while OUTk is
  still right at the first counted sample.
- Hysteresis is set by the load ratio and changes little. Its smallest side falls from
  9.52 mV to 6.96 mV at fast_hot. Before the three-unit tail it stayed above 6.4 mV at the
  range corners at I_B/4 (``make lowbias``, Characteristics at I_B/4).
- Trip sigma at slow_cold lies within 2.18 to 2.97 mV at I_B, in the 30-sample Monte Carlo
  that followed that run (README, Results). The one Monte Carlo at I_B/4, before the
  three-unit tail, gave 1.96 to 3.58 mV (``make lowbias``).
- Wake-up is set by the controller's counts, 13.70 us at slow_cold at both settings. As
  EN_COMP0 rises the bias lines lie within 0.048% and 0.084% of their final values at
  slow_cold and fast_hot at I_B, and within 0.334% and 0.206% at I_B/4 (rows
  bias_settled_at_slices and lowbias_bias_settled_at_slices).

In the run of ``make lowbias`` on commit e5324a3 the bench's IBIAS sink pulled 3 to 11% more
than its reference at 0.156 uA, so its I_B/4 figures were made at 0.161 to 0.173 uA. The sink
is cascoded since, and the block runs of the committed parameter sets at I_B/4 measured 0.1563
to 0.1573 uA (``current_reference``). The earlier bias block's worst unit error reached 32% at
fast_hot at I_B/4 (Design failures, Unit currents high at I_B/4). The block as it stands holds
13.54% there against the limit of 20% (Bias block).

.. include:: lowbias.rst

Power of the chip
-----------------

The macro and its controller are counted together, because the controller's clock once cost
more than TRACK mode saved. The controller runs at 1 MHz on a gated clock (see Clocking), so
asleep and between crossings only its six always-clocked flops, the clock gate and leakage
draw power.

.. list-table:: Power of the macro and the controller at typical conditions, uW
   :header-rows: 1

   * - State
     - Macro, I_B
     - Macro, I_B/4
     - Controller
     - Chip, I_B
     - Chip, I_B/4
   * - FULL mode, static VIN
     - 24.36
     - 6.49
     - 0.545
     - 24.91
     - 7.04
   * - TRACK mode, two slices on
     - 6.64
     - 1.90
     - 0.600
     - 7.24
     - 2.50
   * - Asleep
     - 0.0005
     -
     - 0.517
     - 0.52
     - 0.52

The macro's figures come from ``make signoff`` on commit 9249894 (README, Results). At I_B
they are the active_power and tracking_power rows at tt, each at its worst static input with
the ladder and I_B, and asleep the power-down current of 0.40 nA at 1.2 V (row
pd_current_typical). At I_B/4 they are the lowbias_active_power and lowbias_tracking_power
rows of ``signoff/lowbias.toml``. Power-down was not run at I_B/4, and with EN_BIAS low no
bench current flows, so the asleep chip figure is the controller's at both settings. The
controller does not depend on I_B. Its figures are the power scenes of the flow bench on the
routed netlist in the clean-clone CI run of commit cdb27e1, which the run of 9249894 repeated
with the same figures (rows controller_power_asleep, controller_power_full and
controller_power_track). The scenes are FULL mode with VIN static, TRACK mode with four tokens
in 4 ms, and asleep with MODE high. The controller's scenes at the slow and fast Liberty
corners are in the controller's Flow and power section. At the slow corner, 125 C, its
leakage brings each scene to about 1.1 uW.

Macro model
-----------

``model/prazo.sv`` is a real-number SystemVerilog model with the macro's ports. VDD, VSS,
VIN, VREFH and VREFL are ``real`` voltages, IBIAS is a ``real`` current pulled out of the pin
(A), and the enables and outputs are logic. It reads like its equations:

- tap k is VREFL + (k + e_k)(VREFH − VREFL)/7 while the ladder is on, and VREFH with its switch
  open;
- comparator k decides high once VIN exceeds tap k by its upper side, and low once VIN falls
  below tap k by its lower side;
- its output follows the decision after d = d_k (r_ref / r)^(1/3), where r is the ramp rate of
  VIN at the crossing and d_k the delay at r_ref = 1 mV/us, the saddle-node law of the latch;
- with EN_COMPk low output k holds its power-down level, and each enable's block, every slice
  on its own, is ready only once the enable has been high for its settling time.

VIN is read as linear between updates that lie at most 20 us apart, and the crossing time is
interpolated on that line. A longer hold ends in a step, which is taken as a ramp over 1 us.
The rate is bounded to 0.01 mV/us to 1000 mV/us in the delay law. The model gives unknown
outputs with VDD below 0.6 V, and OUTk unknown with EN_COMPk unknown or with EN_COMPk high
while EN_BIAS is low or I_B is out of range. It warns once for a supply outside 1.08 V to
1.32 V, for VREFH at or below VREFL, and for a slice enable ahead of EN_BIAS. ``supply_current`` and
``reference_current`` inside the model give the block runs' currents in each mode. The model
has no noise and no dependence on VDD or temperature within a parameter set, and its trip
points are nominal unless a seed draws a die of mismatch (Mismatch mode, below).

.. list-table:: Model parameters (one file a corner, SI units)
   :header-rows: 1

   * - Name
     - Meaning
     - From
   * - tap_error k
     - e_k, tap k's error in LSB
     - the ladder inside the extracted bank, static (``benches/model_ladder.sp``)
   * - settle_ladder
     - taps within 0.1 mV after EN_LADDER
     - the same run
   * - side_up k, side_down k
     - static trip point of slice k above and below its tap (V)
     - each slice at its own level under 0.4 and 1 mV/us ramps (``benches/model_slices.sp``)
   * - delay_up k, delay_down k
     - d_k at 1 mV/us (s)
     - the same run, by the saddle-node law
   * - settle_bias
     - VBP, VSP and VSN within 2 mV after EN_BIAS
     - bias block loaded by the eight slices and output stages (``benches/model_bias.sp``)
   * - settle_comp k
     - slowest output of slice k after its enable, of four wake-ups (all at once and alone, on
       both sides of its level)
     - the same run
   * - current_ladder, current_bias, current_slices, current_outputs
     - awake currents, every input at 0.08 V, the bottom of its range
     - the ladder and slice runs
   * - current_reference
     - I_B as the bench's sink pulls it out of IBIAS
     - the slice run

Every slice run loads its slice with its own output stage and one sg13g2 cell input, so the
output stage's delay is part of d_k. The parameter sets for the chip's simulations are
``model/params/tt.txt``, ``slow_cold.txt`` and ``fast_hot.txt``, each made by ``make params``
from the model bench's block runs at that corner and marked as generated. A simulation names
its set with ``+prazo_params=FILE`` or the ``PARAMS`` parameter.

The model bench of ``prazo.toml`` makes its parameters afresh at each corner, runs the model
in Icarus under the trip bench's ramps (``tb/prazo_trip_tb.sv``) and the whole macro on
transistors under the same ramps, and takes the largest distance of the sixteen trip points.
No parameter comes from the macro run that the model is compared with.

.. list-table:: Model against the extracted macro, 0.4 mV/us ramps, ``make signoff`` on commit 9249894
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
   * - Largest trip-point distance (mV)
     - 0.190
     - 0.236
     - 0.172
     - 3

These three figures are the model_agreement row of ``make signoff`` on commit 9249894 (README,
Results), whose model bench made its parameters afresh at each corner, as ``make params`` does
for the committed sets.

.. include:: model_modes.rst

Long records
------------

Records too long for the transistors run on the model. ``make ecg`` runs ten seconds of a
synthetic ECG at 72 beats a minute (``tests/cases/ecg_10s.txt``, made by ``scripts/ecg.tcl``
from the dynamical model of McSharry, Clifford, Tarassenko and Smith, "A dynamical model for
generating synthetic electrocardiogram signals") through the controller and the model with
the typical parameter set, once in FULL mode and once in TRACK mode. The figures are in
the table of the ECG record above. The rebuild error is of the order of a level spacing
(40 mV), as expected of eight levels with no timing of the slope between them. The tokens
per second set the microcontroller's wake-up rate.

Noise, stability and start-up
-----------------------------

One slice's input-referred noise is an estimate from ``.noise`` (``benches/slice_noise.sp``)
with VIN at level 3, in the middle of its hysteresis band: the noise at the latch nodes A − B
up to 100 MHz, referred to VIN by the low-frequency gain. ngspice has no periodic noise
analysis, so the estimate leaves out the latch's regeneration.

.. list-table:: Slice noise estimate of the design before the three-unit tail, schematic with drawn wiring (``make plots`` on commit f0ef7c5)
   :header-rows: 1

   * - Figure
     - tt
     - slow_cold
     - fast_hot
   * - Input-referred noise (uV rms)
     - 187
     - 281
     - 303
   * - Smallest hysteresis side (mV), macro
     - 10.42
     - 9.64
     - 8.79

The smallest side of the hysteresis is 29 times the noise at fast_hot and more elsewhere, so
noise alone cannot make a slice toggle back.

The macro holds one feedback amplifier, the bias block's kick follower, and no self-biased
block. Each comparator is an open-loop pair into a latch, and the bias block copies the
current that the bench sinks from IBIAS through mirrors with no loop. The follower runs only
during the kick. It is a one-stage OTA in unity gain whose only slow pole is the 0.8 pF of
the tail line, so it settles with no ringing, and row ``bias_kick_overshoot`` gives at most
0.02% past the final value at I_B (``make signoff`` on commit 9249894, design review M4).
Start-up is shown by ``benches/bias_startup.sp`` from the power-down clamps, with I_B
present, arriving 1 us after EN_BIAS and arriving after the kick. With IBIAS open every slice
stays without current and the controller raises FAULT, as the review's ``wake_nobias`` bench
shows (``make signoff`` on commit 9249894, with the bias block as it stands).

Plots
-----

The plots are of the design before the three-unit tail and the redrawn bias block. ``make
plots`` draws them with ``scripts/plots.tcl``. The trip points, the Monte Carlo
spread, the crossing run, the wake-up and the tokens are read from the clean-clone CI run of
``prazo.toml`` on commit f0ef7c5, and the other plots were made on that commit too. The delay against ramp rate comes from ``benches/delay_rates.sp`` (one
slice at level 3 under seven rates, on the schematic with the drawn wiring, static trip
points from the two slowest rates), run with ``signoff sim benches/corners.toml`` at each
corner. The power split comes from the parameter sets committed then. In the wake-up, OUT3 to
OUT6 pulse high for about 0.3 us as the slices power up, well before READY, which waits for two
equal valid codes after the settling count.

.. image:: hysteresis.png

.. image:: trip_spread.png

.. image:: delay_rates.png

The model's law, drawn dashed through its 1 mV/us delay, follows the measured delays within
2% from 0.1 mV/us to 2 mV/us. Above that the slice's delay falls faster than the law,
because the overdrive at the output edge is no longer small, so the model reads long there.
At fast_hot the rising edge at 0.4 mV/us reads 0.62 us, below its 1 mV/us figure, against
the trend of every other point. That point was not traced.

.. image:: crossing_tt.png

.. image:: wake_slow_cold.png

.. image:: tokens_tt.png

The token plot is read from the tracking bench of the same run. Each move of the level comes
about 3 us after VIN passes the comparator's trip point under this 2 mV/us sweep: the
comparator's own delay, up to one cycle to the next sample and two cycles of synchroniser.

.. image:: power_split.png

The split is taken with every slice's input at 0.08 V, the power bench's worst static input,
averaged over the last 10 us of the slice run. It adds up to 17.36 uW at tt and 20.03 uW at
fast_hot, against 17.37 and 20.03 uW from the power bench on the extracted macro. The first
split was taken at the operating point with every input 15 mV below its level, where a
slice's second stage carries less (12.5 uA for the eight slices at fast_hot against 13.6 uA
at 0.08 V), and counted the ladder at VREFH alone, although VREFL takes the current back (0.11 uW too
much). The first split lay 1.7 uW below the power bench at tt. The old design was not rerun
under the new split, so the share of each cause in that 1.7 uW is not known.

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
centre line. The tail's three 1u/4u units lie between gate-tied end dummies with 2.4 um of
n-well margin, as the bias block's diode units that they copy. Each slice's enable is a short
Metal3 stub of its own. The outputs leave at the far edge.

.. image:: bank_layout.png

The bias block (48 um by 58 um, ``layout/bias.tcl``) draws its PMOS diode units with the
slice's tail procedure, 1u/4u units in the tail's orientation with a gate-tied dummy at each
end of the diode, VSN mirror and VSP rows, and its NMOS units inside their own substrate-tie
ring. The follower's loads and the upper halves of its three transmission gates sit in an arm
of the n-well on the left, with the NMOS halves right below them and the pair, the tail and
the kick's own mirror under those. EN_LADDER enters on Metal3 at the right edge, from
y = 3.75 um to 4.25 um, below the VSN line. The output stage (40 um by
13.2 um, ``layout/outstage.tcl``) is drawn once and placed eight times on the bank's top edge
at the slice pitch, so each OUTBk runs straight into its stage. Its VSN and VSP lines run the
length of the row on Metal3, with a VSS shield between them and the stage's own EN line and a
VDD shield above VSP. The EN line stops short of the cell's edges, so each stage keeps its
own enable.

The top cell ``prazo`` (``layout/prazo.tcl``) places the leaves and draws only wires: Metal4
lanes from the bias block to the bank and the output-stage row carry VSN between VSS shields,
VSP between VDD shields, EN_BIAS, EN_LADDER and VIN. EN_COMPk comes down from the top edge on
a Metal4 lane of its own over stage k and slice k, so an enable crosses no other slice. A Metal5 VSS plate in strips under 30 um
covers the macro, and a VDD ring runs outside it, horizontal on Metal5 and vertical on Metal4.

.. list-table:: Macro abstract (``layout/prazo.lef``)
   :header-rows: 1

   * - Item
     - Value
   * - Size
     - 401 um by 112 um (44,912 um² of drawn area by signoff's figure)
   * - VIN, VREFH
     - Metal4 pins on the bottom edge (the ladder's side)
   * - VREFL, IBIAS
     - Metal2 pins on the bottom edge
   * - EN_BIAS, EN_LADDER, EN_COMP0 to EN_COMP7
     - Metal4 pins on the top edge
   * - Pin direction and use
     - INPUT ANALOG for VIN, VREFH, VREFL and IBIAS, INPUT SIGNAL for the enables, OUTPUT
       SIGNAL for OUTk, INOUT POWER for VDD and INOUT GROUND for VSS
   * - OUT0 to OUT7
     - Metal2 pins on the top edge, 40 um apart
   * - VDD
     - the ring's top leg on Metal5
   * - VSS
     - the plate's left bar on Metal5
   * - Obstruction
     - Metal1 to Metal5 over the whole macro but for each pin
   * - Routing over the macro
     - TopMetal1 and TopMetal2 only, above the Metal5 VSS plate
   * - Largest load on OUTk
     - 50 fF, one cell input included

OUTk sources and sinks about 0.3 uA, so its edge slows in proportion to its load. The
whole-macro delay row of ``macro.toml`` runs with 50 fF on every output (0.832 us at
slow_cold in the clean-clone CI run of commit c767777). ``layout/lef.py`` writes the LEF from
Magic's abstract of the top cell, and ``macro.toml`` checks that the committed copy equals the
one built.

.. image:: prazo_layout.png

The pictures are made by ``layout/png.py`` from ``build/layout/bank.gds`` and
``build/layout/prazo.gds`` (``make plots``).

Operating range
---------------

Each block's shortest bench ran once at the crossings of the specification's ranges beyond
the three sign-off corners (``make corners``): slow at 1.08 V and 0 C, fast at 1.08 V and
70 C, slow transistors with bcs passives at 1.08 V and 0 C, and fast transistors with wcs
passives at 1.32 V and 70 C, on commit f0ef7c5, before the three-unit tail. Every review row
held at each of them. The closest was the input pair's VSD at level 0 at slow and 1.08 V,
0.136 V against 0.118 V. On the same commit the largest hysteresis side over the eight
extremes of process, supply and temperature was 12.41 mV (slow, 1.32 V, 70 C) and the
smallest 8.59 mV (fast, 1.08 V, 70 C), from ``make hysteresis-range``. ``review.toml`` holds
the trip bench at both corners 2 mV inside the specification's limits in CI, and with the
three-unit tail gave 13.40 mV and 9.31 mV there in the clean-clone CI run of commit c767777.
The results are listed in the design review. The review configuration holds its rows at the
slow transistors with bcs passives in CI as well.

Not yet characterised
---------------------

- At I_B/4 the crossing bench, the power-down current and mismatch beyond the trip bench at
  slow_cold (Characteristics at I_B/4).
- At I_B/4, with the three-unit tail and the bias block as it stands, every figure of ``make
  lowbias`` beyond the rows of ``signoff/lowbias.toml`` (``signoff/pending``,
  lowbias.characterisation).
- The ECG records with the parameter sets and the sigma file of the three-unit tail
  (``signoff/pending``, ecg.records).
- The kick under mismatch. The follower's 1u/1u pair has a random offset of a few mV, which
  moves VBP during the kick and so the step of the tail currents when EN_LADDER rises.
- The joining slice's pulse with the three-unit tail, with 50 fF on OUTk, under mismatch or
  with VIN moving during its mask.
- The sequencer's final GDS with its filler cells in a separate DRC run.
