Characteristics at I_B/4
------------------------

The figures of this section are of the design before the three-unit tail and the redrawn
bias block, characterised at a second bias setting, I_B/4, with the bench's reference
``ibias_bench`` at 0.156 uA and every other input as in the signed-off runs. Unless they name
another run, they come from one run of ``make lowbias`` on commit e5324a3, which
runs ``signoff run benches/lowbias.toml -j 3``. That configuration holds the rows of
``signoff/lowbias.toml``, which CI runs, and adds the rest of the setting. The macro benches
simulated the extractions of the drawn bank, bias block and output stages with the top cell's
wiring, and the bias block's bench simulated the bias block's extraction. The run ended in
SIGNOFF FAIL, with 27 of 28 rows met and the bias block's unit-current row missed. It took 1266
s on 3 cores of a machine shared with another run, and 55 core-minutes (user and system time of
every process it started, from ``/usr/bin/time``).

Besides the three sign-off corners, the run holds the two range corners where each hysteresis
limit is nearest at I_B. slow_hot_high is slow, 1.32 V, 70 C and fast_hot_low is fast,
1.08 V, 70 C. Every bench runs only at the corners that its rows name, and an empty cell was
not run.

.. list-table:: Rows at I_B/4, without mismatch
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
     - slow_hot_high
     - fast_hot_low
     - Unit
   * - Hysteresis, smallest side of the eight comparators
     - at least 4
     - 8.902
     - 8.475
     - 6.546
     - 10.085
     - 6.428
     - mV
   * - Hysteresis, largest side
     - at most 16
     - 9.491
     - 9.146
     - 7.156
     - 10.628
     - 7.166
     - mV
   * - Delay, worst of sixteen edges under a 1 mV/us ramp
     - at most 2
     - 1.3933
     - 1.7052
     - 1.2077
     - 1.6133
     - 1.172
     - us
   * - Tracking tokens, missing, extra or out of order, of 16
     - 0
     - 0
     - 0
     - 0
     -
     -
     - tokens
   * - Wake-up, WAKE to READY
     - at most 20
     -
     - 13.70
     -
     -
     -
     - us
   * - Output toggles after READY
     - 0
     -
     - 0
     -
     -
     -
     - toggles
   * - Active power, FULL mode
     - at most 35
     - 5.132
     -
     -
     -
     -
     - uW
   * - Active power, TRACK mode
     - at most 7
     - 1.629
     -
     -
     -
     -
     - uW
   * - Bias block, worst unit current error from I_B/2
     - at most 20
     - 23.8 (missed)
     - 14.0
     - 32.3 (missed)
     -
     -
     - %

The trip-point spread comes from a 30-sample Monte Carlo of the trip bench at slow_cold with
signoff's fixed seeds. Each figure is the sigma of one trip point over the 30 samples, against
a limit of 6 mV.

.. list-table:: Trip-point sigma at slow_cold and I_B/4 in mV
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
   * - Rising
     - 2.95
     - 2.56
     - 2.46
     - 2.61
     - 2.72
     - 2.91
     - 3.04
     - 2.84
   * - Falling
     - 3.58
     - 3.41
     - 2.89
     - 2.83
     - 2.66
     - 3.37
     - 1.96
     - 2.28

Against the figures at I_B, the hysteresis is smaller by about 1.5 mV at tt and 2.2 mV at
fast_hot, and the delay is about 1.7 times longer. The smallest side stays more than 2.4 mV
above its limit at every corner, and the slowest edge, at slow_cold, keeps 0.29 us of the 2 us
limit. The falling trip point of comparator 0 has the largest sigma, 3.58 mV, against 3.12 mV
for the largest at I_B.

The bias block's row is missed at tt and fast_hot. Two causes add up there (Design failures,
Unit currents high at I_B/4). The bench's IBIAS sink pulled more than its reference at
0.156 uA. The macro benches used the same sink, so the macro figures of this run were made at
a little more than I_B/4. The same bias
block bench with ``signoff sim signoff/review.toml bias_block --at ibias_bench=0.156e-6`` on
the same commit measured 0.1675 uA at tt, 0.1612 uA at slow_cold and 0.1728 uA at fast_hot in
the IBIAS pin. The same command without ``--at`` measured 0.6306, 0.6123 and 0.6451 uA at
I_B, within 3.2% of the reference. The bias block was redrawn since, on a sink within 1% of
its setting, and ``signoff/bias.toml`` holds the row at both settings. With the block as it
stands it gave 4.98%, 4.33% and 13.54% at I_B/4 at tt, slow_cold and fast_hot (``make
signoff`` on commit 9249894). The run of ``make lowbias`` was not repeated with it.

The following were not run at I_B/4:

- The crossing bench, the power-down current, the model's agreement with the macro and every
  controller and flow row.
- Wake-up at any corner but slow_cold, active power at any corner but tt, and tracking tokens
  at the two range corners.
- Mismatch at any corner but slow_cold, and mismatch in any bench but the trip bench.
- The bias block's power-down clamps. The bench printed them (at most 0.0031 mV), but no row
  judges them here.
