# Prazo

Prazo is a power-gated level-crossing converter macro for a wearable ECG patch chip in IHP
SG13G2. Eight continuous-time comparators watch fixed levels from 0.12 V to 0.40 V in 40 mV
steps and wake the microcontroller only when the amplified ECG crosses one of them. Each
comparator's hysteresis is set by a layout ratio: its PMOS input pair runs in weak inversion
and its cross-coupled NMOS loads are 7/5 of its diode loads, counted in unit fingers, so each
side of the hysteresis is close to n·UT·ln(7/5). A SystemVerilog sequencer clocked at 1 MHz
wakes the macro in order and raises READY once the code is a settled thermometer code.

Every block is hand-written SPICE on the kit's 1.2 V MOS and rppd resistors. The comparator
bank (the ladder, the eight slices and every wire between them) is drawn as one cell, `bank`,
by a short Magic Tcl script from the kit's device generators. Every macro run simulates the
bank's extraction, while the bias block and the output stages are simulated from their
schematics with estimated wire loads. A real-number SystemVerilog model of the macro
(`model/prazo.sv`) takes its parameters from block runs at each corner and serves the chip's
own simulations, the sequencer's testbench and long records. The sequencer goes through the
kit's stock OpenROAD flow (`flow/`).

```
 VREFH ──┬───────────────────────────── T7 ─┐
         R  ladder, 7 x 40 kOhm rppd         │      slice k = 0..7, PMOS header on EN_COMP
         ├───────────────────────────── T6   │   ┌──────────────┐   ┌───────────┐
         ⋮                                   ├──►│ - ref = Tk   │   │ starved   │
         ├───────────────────────────── T0   │   │ PMOS pair,   ├──►│ inverter, ├──► OUTk
         │ disconnect switch (EN_LADDER)     │   │ 7/5 loads    │   │ PD clamp  │
 VREFL ──┘                                   │   └──────▲───────┘   └─────▲─────┘
 VIN ────────────────────────────────────────┴──► + (all eight)      │
 IBIAS ──► bias: cascoded mirror, power-down switches (EN_BIAS) ─────┴── tail and starve lines
 sequencer (1 MHz): WAKE ► EN_BIAS ► EN_LADDER ► EN_COMP ► settle ► two equal valid codes ► READY
```

## Results

Figures from the release run (`signoff run signoff/prazo.toml --release`, below) on the
extracted bank (Magic's C-only extraction, folded back into multi-finger devices), with the
bias block and the output stages from their schematics. Corners: tt is typical, 1.2 V, 27 C;
slow_cold is slow, 1.08 V, 0 C; fast_hot is fast, 1.32 V, 70 C. The datasheet
(`doc/datasheet.rst`) lists every row at every corner.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| trip_sigma_up0 to up7, down0 to down7: 30-sample Monte Carlo | at most 6 mV | | 1.74 to 3.10 mV | | trip |
| hysteresis_min: smallest side of the eight comparators | at least 4 mV | 12.88 mV | 12.06 mV | 9.74 mV | trip |
| hysteresis_max: largest side | at most 16 mV | 13.48 mV | 12.89 mV | 10.34 mV | trip |
| crossings_typical, crossings: missing, extra or out-of-order toggles in two periods of a 1 kHz sine, 0.08 V to 0.44 V | 0 | 0 | 0 | 0 | crossing |
| delay: worst of sixteen edges under a 1 mV/us ramp, from the static trip point | at most 2 us | 0.855 us | 1.236 us | 0.713 us | delay |
| wake_time: WAKE to READY, VIN 2 mV above level 3 (binding at slow_cold) | at most 20 us | | 13.70 us | | wake |
| wake_toggles: output toggles after READY (binding at slow_cold) | 0 | | 0 | | wake |
| active_power: supply, references and I_B, worst static input (binding at tt) | at most 35 uW | 18.70 uW | | | power |
| pd_current: from the supply and the references, powered down (binding at fast_hot) | at most 500 nA | | | 24.2 nA | power |
| pd_current_typical: stretch row at tt | at most 100 nA | 0.46 nA | | | power |
| model_agreement: largest distance of the sixteen modelled trip points from the macro's | at most 3 mV | 0.333 mV | 0.137 mV | 0.146 mV | model |
| sequencer_bench: failed checks of the sequencer's testbench around the model | 0 | 0 | | | logic |
| sequencer_reset: sequencer outputs unknown after reset | 0 | 0 | | | logic |
| sequencer_slack_slow, sequencer_slack_fast: worst setup or hold slack, 5% derate | at least 0 ns | | 0.318 ns (slow Liberty) | 0.103 ns (fast Liberty) | flow |
| sequencer_route: detailed-routing and antenna violations | 0 | 0 | | | flow |

The trip points come from ramps of 0.4 mV/us, so they lie about 0.5 mV beyond the static ones
at slow_cold, and the hysteresis figures include that. The delay runs from static trip points
found from the 0.4 mV/us and 1 mV/us ramps. The worst static input for active power is the
bottom of the VIN range, where every slice keeps current in its second stage.

The bank alone (`signoff/bank.toml`) passes the kit's DRC with no error and matches its
schematic in LVS, and gives the right code at nine static inputs at all three corners.
`signoff/review.toml` holds the block benches' own rows and the review's cases.
`signoff/pending` is empty: every row of the specification is built and met.

## Running it

On a fresh machine of this kind, from the project's root:

```
make layout      # the bank's GDS, its extraction and the folded netlist, in build/layout
make benches     # every macro bench at tt, printing its figures (CORNER=slow_cold for another)
make params      # the model's parameter sets in model/params, from the model bench at each corner
make ecg         # ten seconds of a synthetic ECG on the model, events and rebuild error
make flow        # the sequencer through the kit's OpenROAD flow, in build/flow
make corners     # each block's shortest bench at the range crossings, outside CI
make plots       # the datasheet's plots, from the last whole sign-off run and a few own runs
make check       # what CI runs: build, tests, signoff run on every configuration, pending list
```

`bash .ci/run` installs what is missing and then runs `make check`. One run of it on a clean clone of
commit e11fe98, with an empty HOME, a copy of the shared folder beside it and 8 cores, took
1458 s (24.3 minutes) and 167 core-minutes (user and system time of every process it started),
and ended with bank, prazo and review SIGNOFF PASS and the empty pending list, exit status 0.
Spread over 2 cores that work is about 85 minutes, which was not run. Its figures equal the
release run's.

The release run, `signoff run signoff/prazo.toml --release` on commit 5d1c368 on 8 cores,
took 17.0 minutes and 118 core-minutes and ended with

```
SIGNOFF PASS prazo: 3 passed; not applicable: logic, liberty, arcs, reference, rebuilt, goals
```

All 31 rows of the specification passed, and both planted faults of this configuration (two
output stages fed from each other's slice, and a code check that ignores bit 7) failed their
rows. The figures above and in the datasheet are from that run.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, 0 C to 70 C |
| VIN | in | signal, 0.08 V to 0.44 V, from a 10 kOhm source |
| VREFH, VREFL | in | references of 0.40 V and 0.12 V, each through 100 Ohm |
| IBIAS | in | bias current sink. The bench pulls I_B = 0.625 uA out of the pin through an NMOS mirror; I_B comes from VDD through the macro and counts in its power |
| EN_BIAS, EN_LADDER, EN_COMP | in | active-high enables from the sequencer, driven by sg13g2 buffers |
| OUT0 to OUT7 | out | OUTk is high while VIN is above level k, and each drives one sg13g2 cell input. While EN_COMP is low the outputs hold OUT7 high and OUT0 to OUT6 low, which is no thermometer code |

Level k is VREFL + k·(VREFH − VREFL)/7.

The sequencer (`rtl/sequencer.sv`) has ports CLK, RST_N, WAKE, CODE[7:0], EN_BIAS, EN_LADDER,
EN_COMP, READY and FAULT, and parameters N_BIAS = 4, N_LADDER = 1, N_SETTLE = 3 and
N_TIMEOUT = 32 clock cycles.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | ladder, comparator, bank (ladder and eight slices), bias, outstage, and the top level prazo |
| layout/ | the Magic scripts of the slice, the ladder and the bank, and the GDS and picture steps |
| benches/ | ngspice decks: macro benches, block benches and the bench-side wire loads |
| rtl/, tb/ | the sequencer, its testbench around the model, its d_cosim wrapper, and the model's trip-ramp and ECG testbenches |
| model/ | the real-number model of the macro and its committed parameter sets |
| flow/ | the sequencer's OpenROAD flow: configuration, constraints and the run script |
| scripts/ | Tcl measurements that the benches call, the model's parameter and comparison scripts, the ECG generator and event count, the plots, and the script that folds the extracted netlist, tested in tests/ |
| signoff/ | configurations, the copy of the locked limits, and the pending list |
| doc/ | design review, design failures, datasheet |

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog,
Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
Magic, Netgen, KLayout, a Python (`$PYTHON_EXE`) with the
klayout module, Tcl 8.6 with tcltest, GNU make (and gnuplot for `make plots` alone), the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges each
configuration in `signoff/` against the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.
