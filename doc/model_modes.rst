Slice enables in the model
--------------------------

The model (``model/prazo.sv``) takes the macro's eight slice enables, so the chip's own
simulations and the controller's testbench can run it in FULL and in TRACK mode. Every other
port is as in the macro model above.

.. list-table:: Slice enables
   :header-rows: 1

   * - Port
     - Type
     - Function
   * - EN_COMP0 to EN_COMP7
     - input logic
     - powers slice k and its output stage

Slice k counts as live once EN_COMPk has been high for ``settle_comp k`` with the bias ready.
Each slice has its own timer, started by its own enable. A live slice follows VIN with its
hysteresis and delay law. A slice that joins resolves from the sign of VIN less its tap, with
no history. A slice that is off or still settling holds its power-down level (OUT7 high, OUT0
to OUT6 low). OUTk alone goes unknown when EN_COMPk is unknown, or when it is
high with EN_BIAS low or I_B out of range. VDD below 0.6 V still makes every output unknown.

Note that a slice on transistors that wakes with VIN inside its hysteresis band keeps the
state it powers up in, whatever the sign of VIN. The model takes the sign instead. In TRACK
mode a joining slice is about 30 mV from VIN, outside the band, and in a FULL wake-up the
sequencer's valid-code test waits for a settled thermometer code, so neither mode depends on
that state.

Supply currents
~~~~~~~~~~~~~~~

The block runs give the current of the eight slices and of the eight output stages together
(``current_slices``, ``current_outputs``). The model charges one eighth of their sum for each
slice whose enable is high while the bias is ready, settling or not. ``supply_current`` is
that sum plus ``current_bias`` while EN_BIAS is high, and ``slices_on`` counts the slices
charged. A slice that is off draws only leakage, which the model leaves out.

Slice settling
~~~~~~~~~~~~~~

``benches/model_bias.sp`` wakes the slices four times after the bias has settled, each from
its own enable buffer:

- all eight at once, every input 2 mV past its level on the side away from the power-down
  pattern, as in a FULL wake-up;
- each alone, its input 15 mV past its level on that side, as the lower slice that joins
  when L moves down;
- all eight at once, every input 15 mV past its level on the power-down side;
- each alone with its input there, as the upper slice that joins when L moves up.

A slice has woken once its output has reached its last level in the window. ``settle_comp
k`` is the slowest of the four, so the model never resolves early. Slices 0 to 6 with their
inputs on the power-down side pulse away from it before they settle back, and the pulse lasts
about three times as long with all eight at once as with one alone.

.. list-table:: Wake-up of each slice at tt before the three-unit tail, ns (``signoff sim signoff/prazo.toml model --corner tt`` on 55fa930)
   :header-rows: 1

   * - Case
     - Slices 0 to 6
     - Slice 7
   * - All at once, 2 mV away
     - 13.3
     - 285
   * - Alone, 15 mV away
     - 14.4 to 14.9
     - 89.7
   * - All at once, 15 mV on the power-down side
     - 231 to 238
     - 0 (no edge)
   * - Alone, 15 mV on the power-down side
     - 77 to 81
     - 0 (no edge)

.. list-table:: settle_comp in the committed parameter sets, ns
   :header-rows: 1

   * - Corner
     - Slices 0 to 6
     - Slice 7
   * - tt
     - 182 to 189
     - 235
   * - slow_cold
     - 230 to 242
     - 269
   * - fast_hot
     - 151 to 154
     - 232

In the runs before the three-unit tail a slice that joined alone settled within 0.09 us at tt
and 0.11 us at fast_hot, well inside the 1 us of the N_SLICE mask. The 2 mV input is kept for
the all-at-once wake-up only. In the first ``make params`` run of this bench the alone runs
used it too, and at fast_hot slices 2 to 5 woke alone in the power-down state and stayed
there, which is the bistable case above.

Parameter file
~~~~~~~~~~~~~~

``settle_comp`` is now given for each slice (``settle_comp k value``), and a set holds 56
parameters: six for each slice and eight others. The model stops with a fatal error on a set
with a parameter missing or given twice, a line that does not parse or has a word after its
value, a comparator outside 0 to 7, an unknown name, or a side, delay or settling time that
is not positive. ``tests/model.test`` plants each of these in a copy of a made-up set (a
zero settling time for the last), and checks that each committed set is read.

The committed sets come from ``make params`` on the three-unit tail and the bias block as it
stands, committed in f108c3a. The model bench of ``make signoff`` on commit 9249894 gave a
largest trip-point distance of 0.190 mV at tt, 0.236 mV at slow_cold and 0.172 mV at fast_hot
(limit 3 mV).

ECG record in both modes
~~~~~~~~~~~~~~~~~~~~~~~~

``make ecg`` runs the ten-second record (``tests/cases/ecg_10s.txt``) through the controller
and the model (``tb/prazo_ecg_tb.sv``) with ``model/params/tt.txt``, once in each mode. The
testbench resets the controller, raises WAKE and starts the record at 50 us, by which time
READY must be high. In TRACK mode MODE rises with READY, and TRACKING must be high when the
record starts. Each UP or DN strobe is logged with its LEVEL, and FULL mode also logs every
output edge.

``scripts/modes.tcl`` turns each token log into crossings (a move up to L is comparator L − 1
rising, a move down to L is comparator L falling) and rebuilds the record from them as
``scripts/events.tcl`` does from output edges. It fails unless the two logs start at the same
level and make the same moves in the same order. The awake power is the model's
``supply_current`` at VDD plus its ``reference_current`` at VREFH less VREFL, averaged over the
record. It leaves out the controller, whose power is given in the controller section.

.. list-table:: Ten-second ECG record, tt parameters before the three-unit tail (``make ecg`` on 55fa930)
   :header-rows: 1

   * - Figure
     - FULL
     - TRACK
   * - Tokens
     - 242
     - 242
   * - Tokens per second
     - 24.2
     - 24.2
   * - Heartbeats
     - 12
     - 12
   * - Rebuild error, rms
     - 23.07 mV
     - 23.07 mV
   * - Rebuild error, largest
     - 50.26 mV
     - 50.26 mV
   * - Slices on, mean
     - 8.00
     - 1.99
   * - Awake power of the macro
     - 17.36 uW
     - 5.66 uW

The two token logs are equal, and matching tokens fall on the same clock edge (largest offset
0 us). The 242 output edges of FULL mode rebuild with 23.07 mV rms and 50.26 mV at worst, the
same as the tokens. TRACK mode averages slightly fewer than two slices because only slice 0 is
on at L = 0 and only slice 7 at L = 8. The run took 105 s, the two modes side by side on two
cores.

Power of each mode
~~~~~~~~~~~~~~~~~~

These figures come from the model's parameters alone, not from a macro run. They are the
block runs' currents with every input at 0.08 V, the power bench's worst static input, which
keeps current in each slice's second stage. TRACK mode is taken with two slices on.

.. list-table:: Awake power from the committed parameter sets, uW
   :header-rows: 1

   * - Part
     - tt
     - slow_cold
     - fast_hot
   * - Bias block and I_B
     - 1.51
     - 1.35
     - 1.67
   * - Ladder
     - 0.28
     - 0.26
     - 0.31
   * - One slice and its output stage
     - 2.82
     - 2.45
     - 3.19
   * - FULL mode, eight slices
     - 24.36
     - 21.23
     - 27.50
   * - TRACK mode, two slices
     - 7.43
     - 6.51
     - 8.35

The TRACK figures take both slices at 0.08 V. In TRACK mode VIN lies between the two slices'
levels, so only the upper one keeps current in its second stage, and the track_power bench
gives 6.64 uW at tt (``make signoff`` on commit 9249894).

The model at I_B/4
~~~~~~~~~~~~~~~~~~

The macro is also characterised at a quarter of the bench current, I_B/4 = 0.156 uA. ``make
params SETTING=lowbias`` runs the model bench of ``benches/lowbias.toml``, whose corners set
``ibias_bench`` to 0.156e-6, at tt, slow_cold and fast_hot side by side, and writes the sets to
``model/params/lowbias``. The block runs and the comparison with the macro's trip bench are those
of the sets at I_B. Plain ``make params`` is unchanged.

The model is only defined for IBIAS within half to twice the ``current_reference`` of its set,
and warns outside that range. The model bench therefore drives the trip testbench with the
corner's ``ibias_bench`` (``+ibias``), or with the default of ``benches/fixtures.spice`` where
the corner sets none, and fails on any warning of the model. The ECG testbench takes ``+ibias``
as well, with 0.625 uA by default.

``benches/model_bias.sp`` raises EN_LADDER 4 us after EN_BIAS at both settings, which ends the
bias block's kick, and wakes the slices after it.

.. list-table:: Largest distance of a modelled trip point from the macro's, mV (limit 3 mV), the I_B/4 column before the three-unit tail
   :header-rows: 1

   * - Corner
     - I_B, 0.625 uA
     - I_B/4, 0.156 uA
   * - tt
     - 0.190
     - 0.146
   * - slow_cold
     - 0.236
     - 0.136
   * - fast_hot
     - 0.172
     - 0.144

The I_B column is the model_agreement row of ``make signoff`` on commit 9249894. The I_B/4
column is of the design before the three-unit tail, from ``make params SETTING=lowbias`` on
bd0d94a, which took 4 minutes for the three corners on three cores. The run also judges the row
``lowbias_model_agreement`` of ``benches/lowbias.toml`` (at most 3 mV at each corner), which
was met. The I_B/4 rows are outside CI.

.. list-table:: Committed sets at both settings
   :header-rows: 1

   * - Figure
     - tt, I_B
     - tt, I_B/4
     - slow_cold, I_B/4
     - fast_hot, I_B/4
   * - I_B of the block runs (``current_reference``)
     - 0.626 uA
     - 0.157 uA
     - 0.156 uA
     - 0.157 uA
   * - Hysteresis sides
     - 11.10 to 11.69 mV
     - 8.77 to 8.94 mV
     - 8.21 to 8.47 mV
     - 6.72 to 6.80 mV
   * - Delay at 1 mV/us
     - 0.617 to 0.705 us
     - 1.201 to 1.238 us
     - 1.425 to 1.465 us
     - 1.045 to 1.085 us
   * - ``settle_bias``
     - 1.57 us
     - 3.75 us
     - 4.22 us
     - 3.11 us
   * - ``settle_comp``
     - 182 to 235 ns
     - 472 to 583 ns
     - 553 to 628 ns
     - 388 to 565 ns
   * - Bias block and I_B
     - 1.51 uW
     - 0.38 uW
     - 0.34 uW
     - 0.42 uW
   * - One slice and its output stage
     - 2.82 uW
     - 0.73 uW
     - 0.63 uW
     - 0.84 uW
   * - Two slices, bias and ladder, every input at 0.08 V
     - 7.43 uW
     - 2.12 uW
     - 1.85 uW
     - 2.40 uW

In the block runs of the committed sets the bench's sink pulls within 1% of its setting at
both settings. The ladder does not depend on I_B, and its 0.28 uW at tt is the same at both
settings.

At tt the budget of the I_B/4 setting is two slices at 1.0 uW, I_B and the bias lines at
0.4 uW and the ladder at 0.3 uW. The set gives 1.46, 0.38 and 0.28 uW, 2.12 uW for the macro
with both slices at 0.08 V against 1.7 uW. The three-unit tail takes the slices over their
share. With VIN between the two slices' levels the track_power bench gave 1.90 uW (row
lowbias_tracking_power of ``make signoff`` on commit 9249894, limit 7 uW).

ECG record at both settings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make ecg-settings`` runs the ten-second record through the controller and the model in
TRACK mode, as ``make ecg`` does, once with ``model/params/tt.txt`` at 0.625 uA and once with
``model/params/lowbias/tt.txt`` at 0.156 uA. ``scripts/settings.tcl`` prints each run's figures
with the setting's name in front (``ib_`` and ``lowbias_``). A run fails on any error or
warning of the testbench or the model.

.. list-table:: Ten-second ECG record in TRACK mode, tt sets before the three-unit tail (``make ecg-settings`` on b89f446)
   :header-rows: 1

   * - Figure
     - I_B, 0.625 uA
     - I_B/4, 0.156 uA
   * - Tokens
     - 242
     - 248
   * - Heartbeats
     - 12
     - 12
   * - Rebuild error, rms
     - 23.07 mV
     - 22.37 mV
   * - Rebuild error, largest
     - 50.26 mV
     - 48.44 mV
   * - Slices on, mean
     - 1.99
     - 1.99
   * - Awake power of the macro
     - 5.66 uW
     - 1.79 uW

The I_B run repeats the TRACK figures of ``make ecg``. At I_B/4 the sides are about 2 mV
narrower, so the record crosses a few more levels and rebuilds slightly closer. The two runs
took 65 s side by side on two cores. The controller's power is not included, and FULL mode was
not run at I_B/4.

We did not run the model at I_B/4 against the macro beyond the trip bench's ramps, nor at the
two range corners of ``benches/lowbias.toml``, nor the ECG record with the slow_cold and
fast_hot sets. The sequencer's and the controller's testbenches (``make test-rtl`` and the
logic bench) still drive 0.625 uA and run only with the sets at I_B.

Mismatch mode
~~~~~~~~~~~~~

With a seed the model draws one die: each of the sixteen trip points (up and down of
comparators 0 to 7) moves by a normal draw of its own sigma from the trip bench's Monte Carlo,
so that a chip simulation sees the trip points of one part. With no seed, the default, every trip
point is exactly that of the parameter set and no sigma file is read unless one is named, so
every existing testbench runs as before.

.. list-table:: Mismatch mode parameters
   :header-rows: 1

   * - Parameter
     - Plusarg
     - Function
   * - ``SEED`` (int, 0)
     - ``+prazo_seed=N``
     - the die, 1 to 999999999, or 0 for the nominal trip points
   * - ``SIGMA`` (string, empty)
     - ``+prazo_sigma=FILE``
     - the sigma file, needed with any seed other than 0

A plusarg takes precedence over its parameter, as ``+prazo_params`` does over ``PARAMS``. The
die is drawn once at time zero. A testbench can draw another with ``dut.draw_die(N)``, and
the comparators use the new trip points from the next move of VIN. Each draw is a hash
(SplitMix64) of the seed and the draw's index, turned into a normal by Box-Muller, so a seed
gives the same die on every simulator and in any order of draws. The model stops with a fatal
error on a seed that is not a whole number of 0 to 999999999, on a seed without a sigma file,
and on a die that would leave a comparator with no hysteresis.

Note that a slice that joins still resolves from the sign of VIN less its tap, as on the
nominal die. The die moves only the two trip points.

Sigma file
~~~~~~~~~~

``model/params/sigma.txt`` is generated by ``scripts/sigma.tcl``, and its first line names the
script, the bench, the corner, the sample count and the run folder. It holds the corner, the
sample count, ``sigma_up k`` and ``sigma_down k`` in V for each comparator, and one
``correlation``. The model stops with a fatal error on a file with a line missing, given twice,
unknown or unreadable, on a sigma that is not above 0 and at most 20 mV (a sigma in mV, for
example), and on a correlation outside −1 to 1.

The sigmas are those of slow_cold, the one corner at which CI runs a Monte Carlo (rows
trip_sigma_up0 to trip_sigma_down7, 30 samples with fixed seeds). The model applies them with
every parameter set, at tt, fast_hot and I_B/4 too. We have no Monte Carlo at another corner to
scale them by.

``make sigma`` makes the file from the last whole run of ``signoff/prazo.toml``
(``build/signoff/prazo/spec``, or ``SIGNED=FOLDER``). ``make sigma-run`` runs the trip bench's
Monte Carlo at slow_cold alone on three cores and makes the file from its folder
(``build/signoff/prazo.sim.trip/spec``). The script reads the sixteen rows from
``values.csv`` and each sample's trip points from ``trip/slow_cold_sample_N/post.log``. It fails
unless the rows are given at slow_cold as sigmas of 30 samples, the folder holds exactly samples
1 to 30, and the sigmas of the samples' own trip points equal the rows, so that both are from one
run. ``tests/sigma.test`` checks a known answer and plants a missing row, a garbled row, a row of
another sample count, a missing sample, a garbled sample figure and rows of another run.

The committed file comes from the trip bench's Monte Carlo at slow_cold alone with the
three-unit tail (``build/signoff/prazo.sim.trip/spec``, as its first line names). ``make
sigma`` has not yet read the folder of a whole run, only that of the Monte Carlo alone, whose
``values.csv`` and sample folders are laid out as ``make plots`` reads them from a whole run.
The table below is of the earlier tail of four units of I_B/2, from the Monte Carlo of ``make
sigma-run`` on f820476 (``signoff sim signoff/prazo.toml trip --corner slow_cold --samples 30
-j 3``, 9.6 minutes on three cores), whose sigmas equal the 1.76 to 3.12 mV of the clean-clone
CI runs of that design.

.. list-table:: Trip-point sigmas at slow_cold of the earlier tail, mV (``make sigma-run`` on f820476)
   :header-rows: 1

   * - Comparator
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - Up
     - 2.69
     - 2.34
     - 2.18
     - 2.35
     - 2.38
     - 2.54
     - 2.68
     - 2.47
   * - Down
     - 3.12
     - 3.03
     - 2.49
     - 2.41
     - 2.27
     - 2.96
     - 1.76
     - 2.06
   * - Correlation of up and down
     - 0.14
     - 0.10
     - 0.20
     - 0.25
     - 0.18
     - 0.13
     - 0.34
     - 0.40

Correlation of the two trip points
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's offset moves both trip points of a comparator together, while the mismatch of the
loads sets each side of the hysteresis on its own. In the 30 samples above the two correlate
only weakly, 0.10 to 0.40, and 0.22 pooled over the eight comparators (mean Fisher z, 95% range
0.09 to 0.34). The eight figures agree with one value (chi-square 2.5 on 7 degrees of freedom),
and the trip points of different comparators are uncorrelated within the noise of 30 samples.
One draw per comparator would fix each die's hysteresis, and the samples' hysteresis spreads by
2.5 to 3.8 mV. Independent draws would leave out a correlation whose 95% range excludes zero.
The model therefore draws

- ``offset_up = sigma_up · z1``
- ``offset_down = sigma_down · (ρ · z1 + √(1 − ρ²) · z2)``

with z1 and z2 standard normal and ρ the file's pooled correlation, which keeps each trip
point's spread at its own sigma. With the tail of three units of I_B, the Monte Carlo of the
trip bench at slow_cold (``signoff sim signoff/prazo.toml trip --samples 30``, then ``make
sigma``) gave sigmas of 2.18 to 2.97 mV and a pooled correlation of −0.05, which the committed
file now holds. The figures above are those of the earlier tail of four units of I_B/2, and
the ECG record on one die below was not rerun with the new file. The means of the samples lie within 2 standard errors of the
nominal trip points, so the offsets have zero mean.

Test
~~~~

``tb/prazo_mismatch_tb.sv`` draws dice 1 to 1000 in one run and judges them against the sigma
file, read by the testbench itself (or ``+expect=FILE``). Its checks:

- with no seed, every trip point equals ``side_up`` or ``side_down`` exactly, and VIN stepped to
  0.2 mV short of each of the sixteen points and then 0.2 mV past it moves its output only past
  it; the same steps on die 1 find its moved points (15 of them more than 0.4 mV from nominal);
- seed 7 drawn twice gives the same die, seeds 7 and 8 share no trip point, nor do any two
  consecutive seeds of the thousand, and the die of ``+prazo_seed`` is the same when drawn
  again after the others;
- each trip point's sample sigma over the dice lies within the two-sided 99.9% chi-square
  bounds for 999 degrees of freedom, 0.927 to 1.074 times its sigma (Wilson and Hilferty's
  approximation), and its mean within 3.29 sigma/√1000, 0.104 sigma;
- the correlation of each comparator's two points lies within 3.29/√997 of the file's in Fisher
  z (0.12 to 0.32 for 0.22), and that of points of different comparators within 4/√997 of zero
  (112 pairs, together about a 1% false alarm for an ideal generator).

The seeds are fixed, so the verdict is the same in every run. ``make test-rtl`` runs it twice,
with the tt set and no seed and with the slow_cold set and ``+prazo_seed=271828``. Each run
takes 0.6 s.

.. list-table:: Spread of 1000 dice against the sigma file of the earlier tail (``make test-rtl`` on 57418fb)
   :header-rows: 1

   * - Figure
     - Result
     - Bound
   * - Sample sigma over sigma, sixteen points
     - 0.970 (down1) to 1.045 (up4)
     - 0.927 to 1.074
   * - Mean over sigma, largest
     - 0.059 (up0)
     - 0.104
   * - Correlation of up and down
     - 0.177 to 0.275
     - 0.12 to 0.32

A factor of 2 in every sigma would fail all sixteen points. ``tests/sigma.test`` runs the
testbench against dice that are wrong, and each fails: a model that reads a file with one sigma
doubled fails on that point alone, files with a correlation of 0 and of 1 fail on all eight
comparators, and the deliberate bug ``tests/faults/mismatch_sides_swapped.patch``, which draws
each point with the other side's sigma, fails on 12 of the 16 points. Comparators 3 and 4 pass
it, because their two sigmas differ by 2% and 5%, inside the bounds.

ECG record on one die
~~~~~~~~~~~~~~~~~~~~~

``make ecg-die SEED=N`` runs the record of ``make ecg`` on die N with the tt set and the sigma
file, FULL and TRACK mode side by side, into ``build/model/die_N``. The summary names the die
(``die_seed``). With the sigma file of the earlier tail die 1 moved the sixteen trip points by
−5.31 to +5.59 mV.

.. list-table:: Ten-second ECG record on die 1 against the nominal die, tt set and sigma file before the three-unit tail (``make ecg`` and ``make ecg-die SEED=1`` on 57418fb)
   :header-rows: 1

   * - Figure
     - Nominal
     - Die 1
   * - Tokens, each mode
     - 242
     - 234
   * - Rebuild error, rms
     - 23.07 mV
     - 23.62 mV
   * - Rebuild error, largest
     - 50.26 mV
     - 51.88 mV
   * - Awake power of the macro, TRACK mode
     - 5.66 uW
     - 5.67 uW

On die 1 the two modes' token logs are equal, as on the nominal die, and the 234 output edges of
FULL mode rebuild with the same error as the tokens. The nominal record repeats the figures of
``make ecg`` on 55fa930 to the digits shown. Each target took 66 s on two cores. We ran one die only, so
these figures show one part and not the spread of the record over dice.
