Controller
----------

The controller (``rtl/controller.sv``) runs on one 1 MHz clock and holds the wake-up
sequencer's state machine (``rtl/sequencer_core.sv``), the level tracker (``rtl/tracker.sv``)
and one kit clock gate (``rtl/clock_gate.sv``). The sequencer powers the macro up as
before, and its EN_COMP becomes the request that turns on all eight slices. The tracker holds
the level L, the number of levels below VIN (0 to 8), drives the eight slice enables EN_COMP0
to EN_COMP7 and gives a token for every move of L. Tokens are the macro's event stream to the
microcontroller. OUT0 to OUT7 are only meaningful in FULL mode, because a slice that is
turned off holds its power-down level.

Every output leaves the controller through one register after the sequencer's, so the slice
enables come from flops like the other enables. The sequencer inside runs with N_SETTLE + 1,
so the first code sample that counts is still taken N_SETTLE cycles after the slices are
enabled. A wake-up therefore takes two edges more than the sequencer alone. The standalone
``sequencer`` (``rtl/sequencer.sv``) wraps the same state machine with its own reset, WAKE
and CODE synchronisers on a free-running clock, and its timing is unchanged.

Modes
~~~~~

The tracker acts only while READY is high. Every wake-up starts in FULL mode with all eight
slices on, and WAKE low returns the tracker to FULL mode, so the next wake-up powers every
slice and READY's valid-code test holds. On the edge on which READY rises, L is loaded from
the popcount of the code with no token.

L moves one step a cycle on synchronised bits whose mask has run out. It moves up while
slice L reads high and down while slice L − 1 reads low. The rule is level-sensitive, so a
jump of several levels is walked in full. An edge rule would stop after the first level,
because a joining slice resolves while it is masked and gives no edge.

- FULL mode: every slice is on and L walks to the popcount of the code. L moves only on a
  valid thermometer code.
- TRACK mode: only slices L − 1 and L are on (slice 0 alone at L = 0, slice 7 alone at
  L = 8). After each move the slice that joins the window is enabled and masked for N_SLICE
  cycles, and the slice that leaves is turned off. The other slice of the window was already
  on and counting, so a reversal is never masked. A window that reads slice L high and slice
  L − 1 low is no thermometer code, and L holds.

N_SLICE runs from the edge on which the joining slice's enable rises to the first edge on
which its bit may move L. It includes the two synchroniser cycles, so N_SLICE = 3 reads a
sample taken 1 us after the enable, against a power-up pulse of at most 0.28 us at
I_B/4 with one sg13g2 cell input on OUTk (Joining slice, below).

MODE passes a two-flop synchroniser. TRACK is entered from FULL mode only when no mask runs
and has run on the edge before, and L equals the popcount of a valid code seen on two
successive samples. Leaving TRACK turns every slice on and masks them all until the first
sample taken N_SETTLE cycles after the enables. L then walks to the code, so a level crossed
while the slices were masked still gives its token.

With MODE toggling every cycle, the tracker leaves TRACK on every low sample and enters it
again only after the mask, so it stays in FULL mode for most cycles and the tokens stay
complete. With VIN below the lowest level L is 0, and above the highest it is 8. With the
references swapped the code is never valid, READY never rises, FAULT follows after
N_TIMEOUT and TRACK is never entered.

Joining slice
~~~~~~~~~~~~~

A slice that joins the window starts with OUTk at its power-down level. Its output stage turns
on first and passes the comparator's first state, which can be the wrong one, and OUTk then
follows the comparator as it resolves. N_SLICE is set from this pulse at the lowest bias
setting, I_B/4, because the controller is synthesised once and I_B is chosen at run time. The
first counted sample, taken N_SLICE − 2 us after the enable, must come at least twice the
worst pulse after the enable.

``benches/slice_join.sp`` runs the whole macro on the extracted leaves with no controller.
Every enable comes from a source with 5 ns edges through its own sg13g2_buf_1. Bias and
ladder are enabled at 0.5 us and the window of TRACK mode at 6 us. At 12 us one slice joins,
and the slice that leaves is turned off on the same edge. VIN is static behind 10 kOhm. The
pulse runs from the 50 % point of the joining slice's enable to the last crossing of VDD/2 by
its OUTk (``scripts/join.tcl``), and is 0 if OUTk never leaves its right value. In the cases
after a move VIN sits 14 mV past the level that was crossed, outside the largest hysteresis
side in the README's table (11.13 mV). The near cases put VIN 15 mV from the joining slice's
level, the closest that the model's wake-ups of single slices use.

.. list-table:: Joining-slice cases
   :header-rows: 1

   * - Case
     - Move of L
     - Joining slice
     - VIN
     - Right OUTk
   * - up
     - 3 to 4
     - 4
     - level 3 + 14 mV
     - low
   * - up_near
     - 3 to 4
     - 4
     - level 4 − 15 mV
     - low
   * - dn
     - 5 to 4
     - 3
     - level 4 − 14 mV
     - high
   * - dn_near
     - 5 to 4
     - 3
     - level 3 + 15 mV
     - high
   * - top
     - 6 to 7
     - 7
     - level 6 + 14 mV
     - low
   * - top_near
     - 6 to 7
     - 7
     - level 7 − 15 mV
     - low
   * - bottom
     - 2 to 1
     - 0
     - level 1 − 14 mV
     - high

Each case runs with the bench's reference at I_B/4 (0.156 uA) and at I_B (0.625 uA), and with
one sg13g2 cell input (sg13g2_buf_1) on each OUTk. The figures below are of the design before
the three-unit tail, from ``make slice-join`` at commit c7b7c0c, which runs ``signoff sim
benches/corners.toml slice_join`` at slow_cold, tt and fast_hot without mismatch.

.. list-table:: Power-up pulse of the joining slice in us
   :header-rows: 1

   * - Case
     - slow_cold, I_B/4
     - slow_cold, I_B
     - tt, I_B/4
     - tt, I_B
     - fast_hot, I_B/4
     - fast_hot, I_B
   * - up
     - 0.2277
     - 0.0798
     - 0.2475
     - 0.0886
     - 0.1855
     - 0.0806
   * - up_near
     - 0.2398
     - 0.0828
     - 0.2652
     - 0.0935
     - 0.2125
     - 0.0866
   * - dn
     - 0.0534
     - 0.0116
     - 0.0514
     - 0.0114
     - 0.0568
     - 0.0125
   * - dn_near
     - 0.0534
     - 0.0116
     - 0.0514
     - 0.0114
     - 0.0567
     - 0.0125
   * - top
     - 0.2453
     - 0.0858
     - 0.2578
     - 0.0920
     - 0.2312
     - 0.0854
   * - top_near
     - 0.2594
     - 0.0898
     - 0.2763
     - 0.0980
     - 0.2518
     - 0.0931
   * - bottom
     - 0.0534
     - 0.0116
     - 0.0514
     - 0.0114
     - 0.0568
     - 0.0125
   * - I_B at the pin (uA)
     - 0.1612
     - 0.6123
     - 0.1675
     - 0.6306
     - 0.1728
     - 0.6451

A slice that joins below VIN only has to rise, which takes the output stage's turn-on and
does not depend on VIN. A slice that joins above VIN first shows the comparator's high state,
and its pulse grows as VIN comes nearer to its level. The worst pulse at I_B/4 is 0.2594 us at
slow_cold and 0.2763 us at tt (top_near in both), so tt and not slow_cold is the slowest
corner for this pulse. With one sg13g2 cell input on OUTk, twice the worst is 0.553 us,
within the 1 us that N_SLICE = 3 leaves before its first counted sample, so N_SLICE stays 3
and the slew limit below is computed with it. With 50 fF on OUTk at I_B/4 the pulse is longer
than half of the 1 us, while OUTk is still right at the first counted sample.

These runs hold VIN still and carry no mismatch. A pulse under mismatch, a VIN that moves
during the mask and a VIN nearer than 15 mV to the joining slice's level were not run.

Tokens
~~~~~~

Each move of L, in either mode, gives a one-cycle strobe on UP or DN, with LEVEL showing the
new L on the same edge. LEVEL shows L while READY is high and 0 otherwise. UP, DN and
TRACKING are low while READY is low, so a power-down gives no token.

A crossing in TRACK mode takes up to one cycle to the next sample, two cycles of the event
synchroniser while the gate is shut, two cycles of the code synchroniser and N_SLICE masked
cycles before the slice that joins next counts. Adjacent trip
points lie 40 mV apart less 3·√2·σ, so VIN may move at most

   (40 mV − 3·√2·σ) / (N_SLICE + 5) = (40 mV − 3·√2·σ) / 8 per cycle

with no token late. The two cycles beyond the old N_SLICE + 3 are the event synchroniser's,
which a crossing pays when the clock gate is shut (see Clocking). With σ = 3.12 mV, the
largest trip sigma of the slow_cold Monte Carlo before the three-unit tail, this is 3.3 mV/us
at 1 MHz. The largest with the three-unit tail, 2.97 mV (README, Results), would give
3.4 mV/us, and the stated limit stays at the lower figure. The testbench's own limit uses
σ = 3.47 mV. A faster input that keeps moving the
same way is not lost: L walks one level for each window move, and the tokens come late but
complete and in order. A short excursion that comes back is lost, because the clock gate opens
only on the synchronised event and the code is first sampled two or three cycles after it. The
controller's testbench steps VIN from the middle of one band into the next and back after a
hold, at four phases of the clock, and every hold of 3.0 us or more gave both tokens in FULL and
in TRACK mode (cases shortest_excursion_full and shortest_excursion_track, 250 ns steps, model
sets of all three corners, run on the RTL at this revision). A shorter hold gave either both
tokens or none, and L was right after every one. Before the gate the code was sampled on every
cycle, and held-out TRACK triangles at 16 mV/us between 0.22 and 0.30 V, which pass each level
for about 2 us, gave every token. With the gate they gave 2 of 16.

Clocking
~~~~~~~~

CLK drives six flops and the clock gate (``sg13g2_lgcp_1``) alone. Every other flop runs on
the gated clock GCLK.

.. list-table:: Flops on CLK
   :header-rows: 1

   * - Flops
     - Purpose
   * - reset_meta, reset_sync
     - the controller's one reset synchroniser, which also resets the sequencer and tracker
   * - wake_meta, wake_sync
     - WAKE synchroniser, read by the sequencer directly
   * - event_meta, event_sync
     - event synchroniser, which opens the gate

The gate's enable is event_sync OR busy. The kit cell latches it while CLK is low, so it is
driven only from flops and logic of them and never from a pin.

- The event is combinational on the pins and counts only while READY is high. It is raised
  when MODE differs from TRACKING, or when an enabled slice whose mask has run out reads
  other than expected, which is 1 below L and 0 at or above L. Slices that are off are left
  out, because they hold the power-down pattern. A glitch on the event opens the gate for a
  few idle cycles at most.
- busy is raised when any gated flop would take a new value on the next edge. This includes
  the output registers, the counters, the masks, the strobes and the second and third stages
  of the CODE and MODE synchronisers. The gate therefore never shuts with a value still on
  its way to a pin, and a falling UP or DN keeps it open, so a strobe still lasts one cycle.

MODE and the code reach the tracker through one synchroniser on GCLK, which also serves the
sequencer. While READY is low neither can raise an event, and the tracker ignores them, so
MODE held high through sleep and the power-down pattern of slices that are off keep no clock
running. A MODE request made while asleep is sampled during the next wake-up and takes effect
after READY. The synchroniser stages count in busy only until they agree, which takes two
cycles after the last sample. Note that a CODE or MODE pin that changes on every cycle while
the gate is open keeps it open.

A wake-up needs no event, because WAKE is synchronised on CLK and the sequencer's next state
opens the gate on the same edge as before. READY therefore still rises on edge 15. A move
that starts with the gate shut waits two more cycles, one for each event flop, and then runs
as before. The slice masks keep the gate open, so N_SLICE keeps its meaning.

In simulation only, the controller checks on every CLK edge that the gate holds back that
each gated flop already holds its next value. For the first stages of the CODE and MODE
synchronisers, which sample pins, it checks instead that any difference the tracker would act
on shows in the raw event. Every hit prints an error and counts in ``gate_violations``, which
the testbench adds to ``controller_failures``.

Yosys infers no clock gate, so ``clock_gate`` places the kit cell by name when SYNTHESIS is
defined (read_slang defines it) and is a latch and an AND otherwise, for Icarus and Verilator.
The platform lists ``sg13g2_lgcp_1`` among its dont-use cells. That list only keeps the flow
from choosing the cell, and the instantiated cell is in the routed netlist, so the flow
configuration leaves the list as it is.

Ports
~~~~~

.. list-table:: Controller ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - in
     - 1 MHz clock
   * - RST_N
     - in
     - asynchronous reset, active low, released on the clock. Every output is low during reset
   * - WAKE
     - in
     - wake-up request, synchronised
   * - MODE
     - in
     - 1 requests TRACK mode, 0 FULL mode, synchronised
   * - CODE[7:0]
     - in
     - OUT7 to OUT0 of the macro
   * - EN_BIAS, EN_LADDER
     - out
     - to the macro's pins of the same names
   * - EN_COMP[7:0]
     - out
     - bit k to EN_COMPk
   * - READY
     - out
     - the code was valid and settled, and the tracker acts
   * - FAULT
     - out
     - no valid code within N_TIMEOUT cycles of the slices' enables
   * - TRACKING
     - out
     - TRACK mode in effect
   * - UP, DN
     - out
     - one-cycle token strobes
   * - LEVEL[3:0]
     - out
     - L while READY is high, 0 otherwise

.. list-table:: Controller parameters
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
   * - N_SLICE
     - 3
     - cycles

.. list-table:: Controller timing at 1 MHz, edges after the first that samples WAKE high
   :header-rows: 1

   * - Output
     - Rises on edge
     - Falls after WAKE low
   * - EN_BIAS
     - 3
     - 5 edges
   * - EN_LADDER
     - 7
     - 4 edges
   * - EN_COMP0 to EN_COMP7
     - 8
     - 3 edges
   * - READY
     - 15, or later while the code settles
     - 3 edges
   * - FAULT
     - 40, if no READY
     - 3 edges
   * - TRACKING
     - the edge after READY at the earliest, with MODE high. A request made with the gate shut
       takes 4 edges
     - 3 edges

Verification
~~~~~~~~~~~~

``tb/controller_tb.sv`` runs the controller around the macro model and prints
``controller_failures``, ``controller_unknown_outputs`` and ``full_token_errors``. It checks
every token against the levels that VIN crossed, so a missing, an extra and an out-of-order
token each count, and LEVEL on every edge. Token errors in FULL mode count in
``full_token_errors`` and in no other figure. A multiplexer in the testbench can replace the
model's code with a forced one.

The testbench has 27 cases:

- reset, FULL mode, and jumps of several levels in both modes out to either end of the range
- ramps in TRACK mode at the slew limit and at five times it. At the limit every TRACK token
  must come within one cycle of the same token in FULL mode
- every mode change and MODE toggling every cycle
- WAKE dropped in TRACK mode at L = 7 and L = 3 followed by a wake-up, one low cycle of WAKE,
  and one low cycle of WAKE inside a joining slice's mask and inside the mask after leaving
  TRACK
- swapped references, a dead bank that holds the power-down pattern (FAULT must reach its
  pin) and reset in TRACK mode
- VIN below level 0 at wake-up, where READY must reach its pin with L = 0
- MODE held high through sleep and changed while asleep, with no GCLK edge allowed in 50
  cycles of sleep, and the request taken up after READY
- 200 idle cycles in each mode, in which the gate must be shut on at least 198
- a crossing back 0 to 7 cycles after a token in each mode, so that one crossing meets the
  edge on which the gate shuts
- invalid codes in FULL mode at L = 3 (a bubble, the power-down pattern with READY high, and
  a code with bit 1 clear), where L must hold and give no token, a valid code that changes
  on every cycle between L = 3 and L = 4, which must give as many UP as DN tokens and end at
  L = 3, the same code alternating with a bubble, which must give none, and a TRACK window that
  reads slice L high and slice L − 1 low, where L must hold

The testbench instantiates the controller with its defaults and checks that its own counts
equal them. Built with GATE_LEVEL defined, it reads no signal inside the controller, so it can
run on the routed netlist. It then makes no gate count and no gate check and prints that
plainly. No gate-level run has been made yet.

In the clean-clone CI run of commit bd9827c the logic bench, with parameters made at tt in the
same run, printed 0 for all three figures, and the planted faults were caught there with the
same counts as in the table below. On commit b905acc, ``make test-rtl lint`` passed in 6 s. The controller's testbench printed 0
for all three figures and 0 gate check hits. The gate was shut on 50 of 50 cycles asleep with
MODE high, and on 200 of 200 idle cycles in TRACK mode and in FULL mode. The valid code that
changes every cycle gave 38 tokens. The sequencer's testbench printed exactly what it printed
on the commit before. The logic bench's own procedures (``logic::testbench`` of
``scripts/logic.tcl``) gave the same five figures with ``model/params/tt.txt``, because its
full run needs the block runs of a sign-off configuration, which were not made.

Each planted fault was applied to a copy of the tree outside the project and caught there with
``model/params/tt.txt``:

.. list-table:: Planted faults on commit b905acc
   :header-rows: 1

   * - Patch
     - Fault
     - Result
   * - ``tests/faults/gate_busy_without_outputs.patch``
     - busy leaves out the controller's output registers
     - 40 failed checks (37 gate check hits, FAULT never at its pin in the swapped-references
       and dead-bank cases)
   * - ``tests/faults/slice_mask_short.patch``
     - joining slice's mask two cycles short
     - 113 failed checks in 8 cases
   * - ``tests/faults/valid_code_ignores_bit7.patch``
     - power-down pattern passes as a valid code
     - 5 failures in the sequencer's testbench, and 4 in the controller's dead-bank case

Flow and power
~~~~~~~~~~~~~~

The controller goes through the kit's stock OpenROAD flow (``flow/``, ``make flow``) at 1 MHz
with the slow and fast Liberty corners and a 5% derate. Only the gated clock gets a tree
(``-clk_nets gate.GCLK``), buffered every 50 um, because with 100 um the root buffer drove 16
leaf buffers against the Liberty fanout limit of 8. CLK is left unbuffered, because it reaches
only the six always-clocked flops and the gate and any buffer on it would toggle on every
cycle, asleep too. Hold between the two clocks is mended with buffers on the data paths. The
cell count leaves out fill, decap and antenna cells.

The violations figure adds the detailed router's violations, the antenna violations and the
max slew, max capacitance and max fanout violators of ``report_check_types``. Each of the last
three is taken from the Liberty corner with more of them. The flow also counts the flops on the
ungated clock (``ungated_flops``), which are the flops whose clock pin is reached from CLK
through buffers and inverters without passing a clock gate (``flow/ungated_flops.tcl``).

After the flow, the same script runs the routed netlist (``6_final.v``) in Icarus with the
kit's cell Verilog and UDP file at zero delay, around the macro model with the committed
typical parameters (``model/params/tt.txt``):

- ``tb/controller_tb.sv``, compiled with GATE_LEVEL defined, so that it instantiates the
  netlist without parameter overrides. Its three figures are printed as ``netlist_failures``,
  ``netlist_unknown_outputs`` and ``netlist_full_token_errors``.
- ``tb/controller_scenes_tb.sv`` once for each power scene. Each scene starts with 5 cycles of
  reset and 200 settling cycles, and then dumps the netlist's instance alone for 4000 cycles
  (4 ms).

.. list-table:: Power scenes
   :header-rows: 1

   * - Scene
     - Inputs
     - Checked on every edge of the dump
   * - asleep
     - WAKE low, MODE high, VIN static
     - every output low
   * - full
     - WAKE high, MODE low, VIN static at 0.30 V
     - READY high, TRACKING low, every slice on, no token
   * - track
     - WAKE high, MODE high, VIN 0.30 V plus one period of a 250 Hz sine of 50 mV
     - READY and TRACKING high, the window around L, tokens UP6, DN5, DN4 and UP5 in order

A scene that fails any check stops the bench, because its VCD would not show the scene it is
named for. OpenSTA (``flow/power.tcl``) then reads ``6_final.odb`` with its SPEF and one
scene's VCD (``read_vcd -scope controller_scenes_tb/dut``) in a session of its own, and runs
``report_power`` at the slow, typical and fast Liberty corners. A session in which read_vcd
leaves any pin unannotated gives no figure. The figures are ``power_SCENE_CORNER_uw``, for
example ``power_track_typ_uw``.

``default_activity_power_uw`` is the flow's earlier estimate, with every input toggling on one
cycle in ten and a duty of 0.5, at the higher of the slow and fast corners. It assumes
activity and measures nothing, and is kept only to compare with earlier runs.

.. list-table:: Routed controller, ``bash flow/run.sh`` on the RTL and flow files of commit 53ded9c (two cores, 179 s)
   :header-rows: 1

   * - Figure
     - Slow Liberty (1.08 V, 125 C)
     - Typical Liberty (1.2 V, 25 C)
     - Fast Liberty (1.32 V, −40 C)
   * - Worst slack, setup or hold
     - 0.305 ns
     -
     - 0.097 ns
   * - Violations (routing, antenna, slew, capacitance, fanout)
     - 0
     -
     - 0
   * - Power asleep, MODE high
     - 1.035 uW
     - 0.517 uW
     - 0.791 uW
   * - Power in FULL mode, VIN static
     - 1.110 uW
     - 0.545 uW
     - 0.827 uW
   * - Power in TRACK mode, four tokens in 4 ms
     - 1.146 uW
     - 0.600 uW
     - 0.893 uW

The flow bench of the clean-clone CI run of commit bd9827c gave the same figures. In that run
the routed controller had 820 cells, 6 flops on the ungated clock and 71 on GCLK
under a tree of 23 buffers, and the netlist passed every case of the testbench (0 failures,
0 unknown outputs, 0 FULL-mode token errors). At typical Liberty the six always-clocked flops
take about 0.34 uW and leakage about 0.17 uW, so the three scenes differ by less than
0.1 uW. At the slow Liberty corner, 125 C, leakage makes up most of each figure.

The first gated run (``bash flow/run.sh`` on commit 7ef8126) built a tree on CLK as well, with
six buffers and five delay buffers that balanced its latency against the gated tree. Those
eleven buffers toggled on every cycle and drew 1.07 uW of the 1.54 uW asleep at typical
Liberty (see Design failures). Before the gate (commit f00c1b7 in a copy whose testbench had the GATE_LEVEL instantiation
added, the same scenes) the routed
controller drew 8.17 uW asleep, 8.60 uW in FULL mode and 8.42 uW in TRACK mode at typical
Liberty, nearly all of it in its 80 clocked flops and their tree.
