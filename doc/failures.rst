Design failures
===============

Each entry gives what went wrong, why, and the fix. Figures name the bench and corner that
showed them.

Bench bias sink 21% high
------------------------

The first IBIAS sink on the bench (w=2u l=2u, mirrored from a 0.5 uA diode) pulled 0.607 uA
instead of 0.5 uA in ``bias_block`` at tt. The sink runs in weak inversion at about 0.56 V of
VDS against 0.3 V on its diode, so drain-induced barrier lowering lifts its current. The sink
is now narrow and long (w=0.5u l=10u) in strong inversion and pulls 0.495 to 0.521 uA over the
three corners.

Starve lines 8 to 17% high
--------------------------

The NMOS sink of the VSP branch ran at 0.7 to 0.9 V of VDS while the VSN diode it copies sat at
0.24 to 0.37 V, and the NMOS unit gains about 9% of current per 0.3 V of VDS at tt. The sink now
has an NMOS cascode biased from a stacked diode on the VSN branch, and VSP matches the tail
line within 1% (``bias_block``, all three corners).

Cascode gate from a mirror would close a loop
---------------------------------------------

A cascode gate for the input diode taken from a mirror of VBP forms a loop through the input
diode. At EN_BIAS the gate starts at VDD and cuts the diode off, so the block would need a
start-up proof. The gate is now one I_B times 240 kOhm below VBP, taken from the input current
itself, so there is no loop. This was found by inspection before the first run.

Kickback stimulus that measured itself
--------------------------------------

Stepping an ideal tail current on from 0 A in ``ladder_block`` charged a source node with no
defined voltage and put an 81 mV spike on the taps. The stimulus is now a 0.2 V swing of every
pair drain in 100 ns, which gives about 1.1 mV of kickback at all three corners. Tail turn-on is
reported only as the recovery time of the taps.

Hysteresis collapse with long-channel loads
-------------------------------------------

The first comparator had alpha = 7/5 in single 0.15u/3.75u NMOS loads. ``comparator_op`` gave
3.05 mV sides at fast_hot against 8.5 mV at tt, with the diode node at 0.176 V at the trip. The
kit's long-channel threshold is low, so the off side still conducts once the cross device has
the few UT of VDS it needs. Raising alpha with long loads did not help: over seven unit counts
and lengths the fast_hot sides stayed at 0.40 to 0.56 of tt (5/3 gave 7.5 to 14.1 mV). Each
load unit is now a stack of five 0.15u/0.5u devices, which keeps the higher threshold of a short
channel at 2.5 um of effective length. The sides are 8.95 mV at fast_hot and 12.35 mV at tt.

Pair out of saturation at level 0
---------------------------------

With the pair's n-well on its source, comparator 0's VSD was 0.082 V at slow_cold, under 4 UT,
and its sides became unequal (10.15 and 10.65 mV). The failing corner was slow_cold, not the
fast_hot of the hand estimate. The n-well now goes to VDD and the pair is 10u/2u for more VSG.
VSD is 0.159 V at slow_cold (``comparator_op``). A 20u/1u pair in two fingers had been tried
first and left 0.093 V.

Wide PMOS finger with a false VSG
---------------------------------

A 40u/0.5u PMOS in one finger showed a VSG of 0.60 V against 0.43 to 0.47 V for fingers of
10 um or less, which is outside the model's width range. Every PMOS finger is now 10 um or
less.

Slow flip with eight-device stacks
----------------------------------

Load units of eight series devices gave a 1.24 us delay at slow_cold in ``comparator_ramp``,
because the nodes carry too much gate area. Five devices a unit give 0.905 us.

Double clocking through the bridge band
---------------------------------------

The adc_bridge sends X while an input lies inside its band, and Verilog takes 0, X, 1 as two
rising edges. With 200 ns clock edges EN_LADDER came 2 us after EN_BIAS instead of 4 us. The
d_cosim wrapper now keeps the last known level of each bit, so the band acts as hysteresis.

Sequencer outputs unknown at time zero
--------------------------------------

The co-simulation sets the inputs before any process waits on them, so the outputs stayed X
until the first clock. The wrapper copies the inputs again at 1 ps, which gives RST_N a falling
edge, and the outputs reset at time zero.

Transient stopped at every comparator flip
------------------------------------------

The whole macro stopped with 'timestep too small' at the first flip of any ramp, from 1 us
down to 50 ns of maximum step, while the single slice in ``comparator_ramp`` ran. ngspice's
debug output showed every node turning to NaN inside the flip. The latch's negative
conductance outweighs C/dt at such steps, Newton jumps far, and a device model returns NaN,
which no smaller step recovers. Tolerances, pivoting, KLU, rshunt and cshunt did not cure it
reliably. Gear integration with a tight trtol makes the truncation-error control shorten the step
as the flip starts, and the 7.2 ms ramp through all sixteen flips then runs. Every
configuration now sets ``method=gear reltol=1e-4 vntol=1e-5 trtol=0.02``, because a trtol of
0.1 still stopped the trip bench at fast_hot, at comparator 1.

DC sweep lost at a flip
-----------------------

The 0.1 mV sweep of the trip bench stopped at comparator 2's flip ('operating point could not
be simulated') after gmin and source stepping both failed. Relaxing vntol from 1 uV to 10 uV
carried the upward sweep through every flip at tt, but the downward one still stopped at
comparator 6. At a flip the DC solution has to jump to the other branch of the latch, and
nothing in a DC sweep carries it there. The trip and delay benches now take the static trip
points from ramps of 0.1 mV/us up and down, each starting from an operating point outside
every hysteresis band. The comparator's delay at 1 mV/us is about 0.7 us and grows as the
inverse cube root of the ramp rate, so at 0.1 mV/us the flip lags the static trip point by
an estimated 0.15 mV. This is an estimate from that scaling law, not a run.

Simulation time of the unit loads
---------------------------------

Built as 28 separate five-device stacks, each comparator had about 150 devices and the macro
about 1,300, so one DC sweep point took 67 ms and a 40 us wake run seven minutes. A coarse
sweep with fine windows around each trip was no faster, because the larger steps needed more
Newton iterations. The parallel units of each load are now one stack of multi-finger devices
(ng = 5, 7 or 2 fingers of 0.15 um). This is the same circuit, and the kit's mismatch model
scales delvto with the total W times L and m, so the spread matches that of separate units.
The macro has about 420 devices and runs three to four times faster. The hysteresis at tt did
not move (12.15 and 12.35 mV in ``comparator_op``).

Clock edges dominating the crossing run
---------------------------------------

Each cycle of the 1 MHz bench clock cost about 4 s of simulation through the standard-cell
netlists, so two periods of the 1 kHz sine would have taken more than two hours a corner. The
crossing bench stops its clock after 40 cycles, when READY has been high for about 25 us. The
sequencer's outputs are registered and hold without the clock. The wake bench keeps its clock
running throughout.

Planted power-down fault that did not run
-----------------------------------------

The first planted circuit fault clamped slice 7 low in power-down, so that the power-down
pattern became the valid code 00000000. At tt the ``wake_nobias`` run then raised READY on a
dead bank, as it should. At slow_cold the same copy stopped in its operating point (transient
fallback, 'timestep too small'), and sign-off counts a run that cannot finish as no catch. The
planted circuit fault is now ``alpha_below_one`` (three cross-coupled fingers instead of seven),
which the row ``slice_hysteresis_min`` catches at every corner with sides of -0.15 to -0.55 mV.

Trip ramps too slow for the Monte Carlo on the drawn bank
---------------------------------------------------------

With the bank extracted finger by finger (1,249 devices against 347 in the folded netlist), one
trip run at slow_cold took 248 s, and the 30-sample Monte Carlo alone would have needed about
125 core-minutes. Most time points fall inside the flips, about 350 for each, because a
truncation tolerance of 0.02 drove the step down to tens of picoseconds while the output
inverters and their load cells switched. Three changes brought one slow_cold trip run to 74 s:

- The bank's extraction is folded back into multi-finger devices (``scripts/fold.tcl``) and
  signed off through signoff's ``extracted`` key. The trip points moved by 0.04 mV at most
  (``signoff sim`` of ``trip`` at slow_cold, folded against unfolded).
- The ramps run at 0.4 mV/us with a 2.5 us maximum step, since the step shrinks by itself
  through each flip. The trip points move up by about 0.24 mV against 0.1 mV/us.
- trtol is 0.1 instead of 0.02. A trtol of 1 stopped with 'timestep too small' at the first
  flip at slow_cold and fast_hot, while 0.1 ran every bench at every corner. The trip points
  moved by 0.01 mV.

Logic expressions that wrote files
----------------------------------

The first bank bench counted every one of its 72 bits as wrong. In ngspice's control language
``let got = out[index] > half`` is a redirection, which wrote a file named half and left the
comparison undone. The bench now uses ``gt``, and a run with the threshold set above the
supply gave the expected 36 errors.

Wake bench operating point by transient fallback
------------------------------------------------

The wake bench's operating point failed gmin and source stepping at slow_cold and fell back to
a transient one. In power-down the slices' inner nodes (the headers' drains, the tails, the
latch and second-stage nodes) are held by leakage alone, well below 1 pA at slow_cold, and
the cross-coupled loads form a latch among them, so Newton cannot settle them once gmin is
stepped away. The same deck with VIN at 0.26 V instead of 0.242 V happened to converge, which
shows how near to singular the matrix is. The wake bench now sets ``rshunt=1e12``, a 1 TOhm
shunt on every node, and its operating point converges by dynamic gmin stepping. The bench
measures no current, so the shunts move none of its figures.

Latch nodes heavier once drawn
------------------------------

The drawn slice carries about 21 fF of wiring on each latch node (A and B), 12 fF of it to
VSS, against the 3 fF estimated for the schematic. With that load one slice takes 1.05 us at
slow_cold under a 1 mV/us ramp (``comparator_ramp`` in ``review.toml``), over the plan's 1 us
budget, and the extracted macro's worst edge was 1.28 us, inside the specification's 2 us.

An estimate from the geometry in ``layout/slice.tcl`` and the figures of the kit's Magic
extraction rules (poly 87 aF/um² and 44.5 aF/um of fringe, Metal1 35 aF/um² and 39.6 aF/um)
puts most of the 12 fF to VSS in the poly that joins the gates. Node A gates 70 unit fingers
(M3, M5 and M7 stacks), whose joining bars and spine add up to about 170 um of poly edge, or
about 8 fF. The Metal1 drain straps (about 15 um²) give about 2.5 fF and the Metal3 riser
about 1.5 fF. Running the gate poly vertically through each stack instead of one bar under
each device gives about the same edge length, so the layout alone cannot remove much of it.
Fewer and wider unit fingers would, but that changes the loads' sizing and with it the
diode-node window of the design review's R1, so it is left for a later change of the
circuit. This estimate was not checked by a separate extraction.

The mend raises the tail current instead. Delay grows as
(C/gm)^(2/3), and gm follows the current in weak inversion, so I_B went from 0.5 uA to
0.625 uA and with it I0 from 1 uA to 1.25 uA and the starve lines from 0.25 uA to 0.31 uA. In
scratch runs of ``comparator_ramp`` and ``comparator_op`` at slow_cold with the bench diodes
scaled to match, one slice took 0.948 us, the pair's VSD at level 0 fell from 0.159 V to
0.153 V (floor 0.118 V) and the tail's VDS at level 7 from 0.220 V to 0.212 V (floor
0.15 V). The bench's IBIAS sink pulls 0.612 uA at slow_cold, 2% short, because the pin sits
0.05 V lower with the larger drop across the bias block's level-shift bars.

In ``signoff run signoff/review.toml`` one slice now takes 0.948 us at slow_cold, and in
``signoff run signoff/prazo.toml`` the extracted macro's worst edge takes 1.236 us. Active
power at tt with the worst static input rose from 15.28 uW to 18.70 uW, against 35 uW.

Bias block operating point at slow_bcs
--------------------------------------

With I_B = 0.625 uA the first ``make corners`` run stopped in the bias block's bench at slow
transistors with bcs passives: the power-down operating point reported a singular matrix at
the inner nodes of the level-shift rppd bars, which carry no current there, and gmin and
source stepping failed. The same deck converged with I_B = 0.5 uA, so the failure sits at the
edge of what Newton can settle rather than in the circuit. The bench now sets
``rshunt=1e15``, which settles those nodes and moves its power-down figure by less than
0.001 nA (0.01279 nA with the shunt, 0.01274 nA with I_B = 0.5 uA and none). slow_bcs is now a corner of
``review.toml``, so every review row holds there in CI.

Model trip table started in the power-down pattern
--------------------------------------------------

The first run of the model under the trip bench's ramps gave up7_mv = -320 mV. The model
starts in the power-down pattern and takes its settling times after the enables, while the
macro's trip bench starts from an operating point with every enable already high, so OUT7 fell
at the end of the settling and rose again on the ramp, and the first rise was read as its
trip point at VIN = 0.08 V. The model's table (``tb/prazo_trip_tb.sv``) now starts 10 us into
the first hold, once the settling is over. At tt the largest distance of the sixteen modelled
trip points from the extracted macro's is then 0.333 mV.

Settling read one point early
-----------------------------

The parameter script's first settling measure took the last point outside the band as the
settling time, so a wave that steps inside between two points read one step early. The test
``params-ladder-known`` caught it (0.05 us for a 0.1 us settling). The measure now takes the
first point after which the wave stays inside (``params::inside`` in ``scripts/params.tcl``).

Swapped-reference case ran on an all-ones code
----------------------------------------------

In the sequencer's testbench around the model, the case that swaps VREFH and VREFL inherited
VIN at the top of the range from the slow-settling case before it. Every tap then lay below
VIN, the code was the valid all-ones code and READY rose, so the case missed four checks. The
case now sets VIN in the band of level 5, where comparators 3 to 7 are set and the code
(11111000) is no thermometer code.

Largest hysteresis side 0.87 mV from its limit over the range
-------------------------------------------------------------

The macro's trip bench on the extracted bank gave a largest side of 15.13 mV at slow, 1.32 V,
70 C and a smallest of 9.54 mV at fast, 1.08 V, 70 C (``make hysteresis-range``, alpha = 7/5).
The side grows with the thermal voltage and on slow process, so the three sign-off corners
never showed it. Alpha had to fall by about a fifth without moving the other margins. Three
load sets were run on the slice's schematic with ``comparator_op`` and ``comparator_ramp`` at
tt, slow_cold, fast_hot and the two range corners:

- three diode and four cross-coupled fingers of 0.15 um (alpha = 4/3): sides 7.95 to 12.05 mV,
  but the pair's VSD at level 0 fell to 0.117 V at slow_cold against the 0.118 V of R2, because
  the narrower diodes sit higher;
- six and eight fingers of 0.15 um (4/3): sides 7.65 to 12.25 mV, but one slice took 0.99994 us
  at slow, 1.32 V, 70 C against the 1 us budget, because the latch nodes carry two more units;
- three and four fingers of 0.2 um (4/3): sides 8.65 to 11.85 mV, pair VSD 0.136 V, one slice
  0.949 us. This set was drawn.

The drawn set raised the active power from 18.70 uW to 20.65 uW at tt (``power``), because the
narrower diodes sit higher and feed the second stage more. Each second-stage stack is now one
finger instead of two, which gave 17.37 uW and left the slice's delay within 0.02 us.

Trip ramps stopped at slow and cold after the load change
---------------------------------------------------------

With the new loads the trip bench on the extracted bank stopped at slow_cold and at slow,
1.32 V, 0 C with 'Timestep too small' and 'trouble with node vrefh', each time as one
comparator flipped. The stop moved from flip to flip with any change of options or of the
run's length. In scratch copies of the run, 10 pF on the reference pins, itl4 = 40, vntol,
gmin, abstol, reltol of 2e-4 and a 1 TOhm rshunt did not remove it, and neither did dropping
the dummy bars. Replacing every rppd by an ideal resistor of the same value did, so the
kit's resistor model does not converge there. Both runs went through with trtol 0.05 or
reltol 5e-5. Every configuration now runs with trtol 0.05 in place of 0.1.

Extraction refused with the folded netlist missing
--------------------------------------------------

``signoff extract`` checks a cell's ``extracted`` netlist before it extracts, so the rule that
makes the folded macro netlist failed on a stale copy and then on a missing one. The macro's
configuration takes that path from a variable, and the Makefile extracts with ``-D folded=``.

Dead bank woke on a kicked starve line
--------------------------------------

With the output stages drawn, the review rows ``dead_bank_fault`` and ``dead_bank_ready``
failed at slow_cold and slow_bcs: with IBIAS open, READY rose at 20.7 us on the code
00000000 (``wake_nobias``). With no I_B the starve lines float, and in the drawn row EN_COMP
ran beside VSN and VSP with about 5.9 fF to each in every stage. The EN_COMP edge lifted VSN
to 0.18 V and VSP above VDD, the starve NMOS units conducted, and every output, OUT7 too, was
pulled low. EN now runs at the bottom of the stage's Metal3 lines with the VSS shield between
it and VSN, which leaves 0.17 fF, and the dead bank ends in FAULT with READY low at all four
review corners.

Controller clock stepped past by ngspice
----------------------------------------

The first tracking run (``tracking`` on the schematic at tt, with the controller's clock
inside its d_cosim wrapper) stopped at 98.5 us with 'timestep too small'. Before that the log
held 'XSPICE time is behind vtime' and 'time reversal' from the Icarus shim at seven clock
edges. ngspice had stepped past an edge, d_cosim then cut the step back to the edge's output
time, and when that shorter step failed too ngspice went back to a time that Icarus had
already passed, which it cannot undo. A pulse source that drives only a resistor now puts a
breakpoint on every clock edge (``benches/controller_cosim.spice``), so ngspice lands on each
edge. The same run then finished in 184 s with no such message and 0 token errors.

A clocked cycle costs 2.3 s through the cell netlists
-----------------------------------------------------

Before the tracking benches were written, 60 us of the crossing bench at tt on the extracted
leaves were run twice in scratch copies of commit cb99b9d: once with the bench clock driven
from a source through an sg13g2 buffer input, as the crossing bench does for its first 40
cycles, and once with the clock inside the d_cosim wrapper. The runs took 170 s and 32 s, so
each clock cycle through the cell netlists costs about 2.3 s, and a 400 us tracking sweep
with an analog clock would take about 15 minutes more a corner. The tracking, TRACK exit and TRACK
sine benches keep the controller's clock inside the wrapper.

Dead-bank bench stopped at fast_hot
-----------------------------------

With the eight slice enables drawn, ``wake_nobias`` stopped at fast_hot with 'timestep too
small' at 5.5 us, on the EN_BIAS edge, and signoff noted that its operating point had
converged only through ngspice's transient fallback. With IBIAS open the bias lines and the
powered-down slices' inner nodes are held by leakage alone. The bench now carries the same
1 TOhm shunt on every node as the wake bench, and it ends in FAULT with READY low at the four
review corners (scratch run of ``review:wake_nobias``). The bench then took over 3 minutes a
corner, most of it in its 50 clock cycles through the cell netlists, so it now runs the
controller with its clock inside the d_cosim wrapper. The controller holds the same
sequencer and raises FAULT at 43.5 us, and a corner takes about 30 s.

Slices woken alone inside their band kept the power-down state
---------------------------------------------------------------

The first parameter run with each slice woken alone (``make params`` with
``benches/model_bias.sp``) failed at fast_hot: with its input 2 mV past its level, inside
the hysteresis band, slices 2 to 5 woke in the power-down state and stayed there, since a
slice inside its band keeps the state that it powers up in. The alone wake-ups now put the
input 15 mV past the level, outside the band, as a slice that joins the window in TRACK mode
sees it. The all-at-once wake-up keeps 2 mV, the slowest case of a FULL wake-up.

CI over its 30 minutes
----------------------

The first clean-clone CI run with the tracking benches (commit 5a92c9e) passed but took
2011 s and 200 core-minutes. The runs of ``prazo.toml`` start in the order of its benches,
so the tracking and model benches started after the trip bench's Monte Carlo, and the dead-bank
bench spent over 3 minutes a corner on its clock edges. The benches are now ordered longest
first, the dead-bank bench runs the controller with its clock inside the wrapper, and the
parameter run's bias deck starts its wake-ups 5 us earlier with a 100 ns largest step. The
run of commit f0ef7c5 took 1574 s and 149 core-minutes, and that of commit c82d052 1426 s and
130 core-minutes.

A clock tree on the ungated clock
---------------------------------

The first gated controller drew 1.54 uW asleep at typical Liberty against a budget of about
0.5 uW (``bash flow/run.sh`` on commit 7ef8126, asleep scene). Clock tree synthesis had built a
tree on CLK for the six always-clocked flops and the clock gate, with six buffers, and five
delay buffers that balanced its latency against the gated tree. All eleven toggled on every
cycle and drew 1.07 uW. CLK is now left out of clock tree synthesis (``-clk_nets gate.GCLK``
in ``flow/config.mk``), because seven sinks need no tree, and the hold paths between the two
clocks are mended on the data side. The asleep scene then drew 0.517 uW (commit 53ded9c).

Unit currents high at I_B/4
---------------------------

At I_B/4 the bias block's bench (``bias_cell`` in ``make lowbias`` on commit e5324a3) gave a
worst unit error of 23.8% at tt, 14.0% at slow_cold and 32.3% at fast_hot against a limit of
20%, where at I_B it gives 8.6%, 2.4% and 13.7%. The VSN starve unit is the worst at every
corner. The bias block bench at 0.156 uA (``signoff sim signoff/review.toml bias_block --at
ibias_bench=0.156e-6`` at the three sign-off corners) splits the error in two:

- The bench's IBIAS sink (w=0.5u l=10u) pulls 0.1675 uA at tt, 0.1612 uA at slow_cold and
  0.1728 uA at fast_hot, 3.3 to 10.8% above its reference, against −2.0 to +3.2% at I_B. It was
  sized for strong inversion at 0.5 uA, and at a quarter of the current its drain voltage
  moves its current more. The pin sits at 0.54 to 0.92 V at I_B/4.
- Against the pin current itself, the VSN unit is 15.3%, 10.3% and 19.4% high (7.6%, 4.5% and
  10.2% at I_B), the tail unit 5.1 to 6.0% (under 1% at I_B), and the VSP unit within 1.2%.

A hand estimate from ``spice/bias.spice`` accounts for the tail unit. The input diode's VSD is
the VSG difference of the diode and its cascode plus I_B times the 240 kOhm shift, so it falls
from about 0.2 V at I_B to about 0.1 V at I_B/4 while the tails sit at 0.3 V. No node voltage
was measured to check this, and the rise of the VSN unit was not traced further. No circuit
or bench was changed, and the row stays missed in ``benches/lowbias.toml`` with its figure.

Bias wake-ups too early at I_B/4
--------------------------------

The first ``make params SETTING=lowbias`` run (0.156 uA) stopped at slow_cold with 'the bias
lines do not settle before EN_COMP rises'. ``benches/model_bias.sp`` woke the first slices 5 us
after EN_BIAS, and at a quarter of the current VSP still fell by 11.6 mV between 6.5 and
6.9 us, 4.9 us after EN_BIAS. tt (0.146 mV) and fast_hot (0.144 mV) passed in
that run. Every event of the deck after EN_BIAS is now delayed by ``bias_lead``, set by
``scripts/params.tcl`` from the ratio of the default to the bench current, which is 15.03 us
at 0.156 uA and zero at I_B. The bias lines then settle in 4.05 to 5.29 us at the three
corners and every corner passes.

Bench sink 3 to 11% high at I_B/4
---------------------------------

The single NMOS mirror of the bench (w=0.5u l=10u) ran its output at the IBIAS pin's 0.5 to
0.9 V while its diode sat at its own VGS, and at 0.156 uA its drain voltage moved its current
by 1.6 to 2% per 0.1 V (a scratch DC sweep of the pin at the three corners). Every I_B/4 figure
up to then was taken at 0.161 to 0.173 uA. The sink is now a cascoded mirror whose cascode gate
comes from a branch of its own, so the mirror pair sits at equal VDS. ``bias_sink`` in
``signoff/review.toml`` holds it within 1% of its setting from 0.3 V on the pin to 0.4 V below
the supply, at both settings and the three sign-off corners (worst 0.83% at fast_hot and
I_B/4, commit 2b179a5).

Delay at I_B/4 over 1.5 us on the true current
----------------------------------------------

The macro's delay bench at slow_cold and I_B/4 gave 1.705 us on the old sink, and a scratch
run of comparator 3's rising edge on the corrected sink gave 1.73 us against the 1.5 us that
the I_B/4 setting must keep. A probe of that run put 1.5 us of it before the latch flips, so
the output stage and the second stage are not the cause. Scratch runs with the tail widened in
the extracted bank gave 1.54 us for five units of I_B/2 and 1.41 us for six, and 1.40 us for
three units of I_B each. Six units at I_B raised TRACK mode to 6.71 uW at tt (``track_power``,
limit 7 uW). The tail is now three units, each fed I_B from a one-unit VBP diode, which gives
the same 1.5 times the slice current with a quarter less gate on VBP than the four units of
I_B/2 had.

Starve unit widened for the loads' VDS
--------------------------------------

With the cascode bias replaced by a plain input diode, the tail and VSP units came within 3%
of I_B/2 at both bench currents, but the VSN unit was 3.7 to 22.4% high (scratch runs of the
new schematic with the cell bench's loads, 22.4% at fast_hot and I_B/4). A single pair of
0.5u/4u NMOS with equal gate voltages, one at its own VGS and one at half the supply, showed
the same 4.5 to 20.7%, so the whole error is the loads' higher VDS and nothing in the mirror
above. No drain lift fits in one branch, because a diode's VDS can never exceed its VGS. The
VSN diode and the VSP sink that copies it are now 0.57 um wide, which moves the VSN unit to
-9.9 to +14.0% over the three corners and both currents (``signoff run signoff/bias.toml`` on
commit a9f6b4f).

Follower offset moved the lines when the kick ended
---------------------------------------------------

The first kick follower had a fixed tail of 0.5 to 1.5 uA from a long NMOS on the kick and
loads of 1u/1u. Its loads sat at a VSG other than the diode's, so the pair ran at unequal VDS
and the follower held VBP 1 to 3 mV from the diode. When EN_LADDER closed the line switch the
tail currents stepped by 2 to 4% at I_B, and the review row ``bias_settling`` read 4.4 to
4.7 us against 4 us in scratch runs. A tail copied from I_B with loads of two tail units a side
put the loads at the diode's own density and left 0.1 to 0.3 mV. The pair and the tail's copy
then dumped their gate charge on the diode node as the tail died, and the joined lines stepped
by 2.4 mV at tt, so ``bias_settling`` still read 4.1 to 4.3 us with a 1u/1u pair. The
follower's inputs now reach the diode through a switch of their own that opens with the kick,
and ``bias_settling`` is 1.07 to 1.35 us at I_B (``signoff sim signoff/review.toml
bias_block`` on commit a9f6b4f).

Diode node pulled down at EN_BIAS
---------------------------------

When the input switch closes, the bench sink's drain, which sat at 0 V while the switch was
open, takes its charge from the diode node, and in scratch runs that node fell from VDD to
0.35 to 0.43 V for about 50 ns at I_B. With the VSN mirror's gate on the diode node, VSN
overshot its final value by 30% at tt. With the copied tail, the follower followed the dip and
VBP went 8 to 22% past its final value at I_B. The VSN mirror now takes its gate from the tail
line, and the follower drives the line through a switch of about 200 kOhm, so that the line
cannot follow a 50 ns dip. The overshoot row reads 0 to 0.013% at I_B (``bias_kick_overshoot``,
same run).

Long follower tail leaked at fast_hot
-------------------------------------

The long tail of the follower, with its gate at 0 V after the kick, leaks through the
diode-connected half of the pair out of VBP, by the kit's figure about 30 nA per unit of W/L at
fast_hot. In a scratch run with a 4.56u/4u tail the tail units read 4.3% high at fast_hot and
I_B/4, and the same path would have drawn that current in power-down. A
short-channel switch on the kick now sits under the tail.

Kick ran again between EN_LADDER and EN_BIAS
--------------------------------------------

The first ``bias_block`` run on the new block read a settling of 29.98 us and an awake
current of 1.99 uA at every corner. The controller drops EN_LADDER one cycle before EN_BIAS,
so the kick runs again for that cycle, and the bench read its final values at 38 to 40 us,
across that second kick. The second kick holds the lines where they are and costs about
2 I_B for 1 us, so the block is unchanged, and the bench now reads its awake figures from
34 to 38 us.

Follower overshoot with the one-unit diode
------------------------------------------

With the VBP diode cut to one unit for the three-unit tails, the first ``bias_startup`` run
(``signoff run signoff/bias.toml``) took VBP 3.5% of its step past its final value at fast_hot
and I_B, against 1%. The follower's tail had doubled to about 4 I_B with the copy of the diode,
and the diode node, with half its gate, dipped further when the input switch first closed, so
VBP followed the dip. The follower's tail mirror diode is now two NMOS units wide, which brings
the tail back to about 2 I_B, and the excursion is 0.02% at worst. Scratch runs of the extracted
block showed that a third diode-node gate alone (3.25%) did not help.

Follower offset at the kick's end with loads at half density
------------------------------------------------------------

With the tail back at 2 I_B the follower's two-unit loads ran at half the diode's density, and
VBP sat up to 0.9% of its step from the diode when the kick ended (fast_hot, I_B). Through the
VSN mirror that left VSN 1.04% from its final value as EN_COMP0 rose at fast_hot and I_B/4
(``lowbias_bias_settled_at_slices``, ``signoff sim`` of the wake bench). Each load is now one
unit between dummies, at the diode's density, and the offset at the kick's end fell to 0.33%.

Bias lines read inside the enable edge
--------------------------------------

The wake bench first read the bias lines at the 50% point of EN_COMP0, and then at 10%, and
gave up to 5.1% and 1.04%. The enable lanes couple into the lines during the edge (VSN moves by
about 1% of its step before EN_COMP0 reaches a tenth of the supply), and the slices' headers
kick every line as they turn on. ``scripts/lines.tcl`` now reads the lines where EN_COMP0 passes
1% of the supply, at the start of its rise, where they sit within 0.34% at both settings.

Trip Monte Carlo samples stopped at slow_cold
---------------------------------------------

The first whole ``signoff run signoff/prazo.toml`` with the three-unit tails lost sample 15 of
the trip bench's Monte Carlo at slow_cold: ngspice stopped with 'timestep too small' at 653 us.
A 1 us step limit carried that sample through in a scratch run, but the next clean-clone CI
run (commit 2d3a4c4) lost sample 18 in the same way at 246 us. The deck now sets itl4=100 and
chgtol=1e-16, which carried both samples through with and without the step limit (scratch
runs), and ``signoff sim signoff/prazo.toml trip --corner slow_cold --samples 30`` then gave a
figure for all 30 samples, sigmas of 2.18 to 2.97 mV.
