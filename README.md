# Prazo

Prazo is a power-gated level-crossing converter macro for a wearable ECG patch chip in IHP
SG13G2. Eight continuous-time comparators watch fixed levels from 0.12 V to 0.40 V in 40 mV
steps and wake the microcontroller only when the amplified ECG crosses one of them. Each
comparator's hysteresis is set by a layout ratio: its PMOS input pair runs in weak inversion
and its cross-coupled NMOS loads are 4/3 of its diode loads, counted in unit fingers, so each
side of the hysteresis is close to n·UT·ln(4/3). Each slice has its own enable. A
SystemVerilog controller clocked at 1 MHz wakes the macro in order, raises READY once the code
is a settled thermometer code, and then reports every level crossing as an UP or DN token with
the new level. In FULL mode all eight slices are on. In TRACK mode only the two slices that
bracket VIN are on, which cuts the macro's awake power from about 24 uW to about 7 uW at tt.
The controller's clock is gated and runs only while something changes, so the controller adds
about 0.6 uW, and the chip's TRACK mode, macro and controller together, draws 7.24 uW at tt
against 24.91 uW in FULL mode. The bench current I_B is the chip's to set, and the macro is
characterised at 0.625 uA and at a quarter of it. At I_B/4 the chip's TRACK mode draws
2.50 uW at tt, the macro's 1.90 uW (row lowbias_tracking_power) and the controller's 0.60 uW.
Each slice's tail is three units of I_B, which holds the delay at I_B/4 to 1.46 us at
slow_cold with one sg13g2 cell input on each OUTk, against the 1.5 us that this setting keeps.
With 50 fF on each OUTk the delay at I_B/4 exceeds 1.5 us at slow_cold, within the
specification's 2 us. The tail costs 7.0 uW in FULL mode and 1.5 uW in TRACK mode at I_B over
the four units of I_B/2 that it had before. The macro's figures come from `signoff run` of
every configuration on commit 9249894 in the working tree (`make signoff`), and the
controller's from the clean-clone CI run of cdb27e1 (Results).

Every block is hand-written SPICE on the kit's 1.2 V MOS and rppd resistors, and the whole
macro is drawn by short Magic Tcl scripts from the kit's device generators: three leaf cells
(the comparator bank `bank`, with the ladder, the eight slices and every wire between them,
the bias block `bias` and the output stage `outstage`) and the top cell `prazo`, which places
them, draws only wires and has a LEF abstract for the chip. Every macro run simulates the
three leaves' extractions with the top cell's wiring taken from its own extraction, and one
row simulates the whole drawn macro. A real-number SystemVerilog model of the macro
(`model/prazo.sv`) takes its parameters from block runs at each corner and serves the chip's
own simulations, the controller's testbench and long records. The controller goes through the
kit's stock OpenROAD flow (`flow/`).

```
 VREFH ──┬───────────────────────────── T7 ─┐
         R  ladder, 7 x 40 kOhm rppd         │      slice k = 0..7, PMOS header on EN_COMPk
         ├───────────────────────────── T6   │   ┌──────────────┐   ┌───────────┐
         ⋮                                   ├──►│ - ref = Tk   │   │ starved   │
         ├───────────────────────────── T0   │   │ PMOS pair,   ├──►│ inverter, ├──► OUTk
         │ disconnect switch (EN_LADDER)     │   │ 4/3 loads    │   │ PD clamp  │
 VREFL ──┘                                   │   └──────▲───────┘   └─────▲─────┘
 VIN ────────────────────────────────────────┴──► + (all eight)      │
 IBIAS ──► bias: diode and mirrors, kick follower, power-down switches ┴── tail and starve lines
 controller (1 MHz)
   sequencer: WAKE ► EN_BIAS ► EN_LADDER ► all EN_COMPk ► settle ► two equal valid codes ► READY
   tracker:   level L from OUTk ► UP or DN with LEVEL[3:0] at every move of L
              TRACK mode: EN_COMPk on for k = L-1 and L only
```

## Results

The macro's rows come from `signoff run` of every configuration on commit 9249894 in the
working tree (`make signoff`), after the tail became three units of I_B and the bias block was
redrawn with its kick. In that run sample 15 of the trip bench's Monte Carlo at slow_cold
stopped with 'timestep too small', so the trip sigma rows gave no figure there. With more Newton
iterations a point in the trip deck (`doc/failures.rst`), `signoff sim signoff/prazo.toml trip
--corner slow_cold --samples 30` gave every sample, and the sigma rows below come from that run. The controller's and
the flow's rows are those of the clean-clone CI runs of bd9827c and cdb27e1, and they were the
same in the run of 9249894. The macro rows
simulate the extractions of the drawn bank (Magic's C-only extraction, folded back into
multi-finger devices), bias block and output stages, with the top cell's wiring from its own
extraction (`benches/top_wires.spice`). Corners: tt is typical, 1.2 V, 27 C; slow_cold is
slow, 1.08 V, 0 C; fast_hot is fast, 1.32 V, 70 C. The specification's rows are judged with
all eight slice enables driven together. The datasheet (`doc/datasheet.rst`) lists every row
at every corner.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| trip_sigma_up0 to up7, down0 to down7: 30-sample Monte Carlo | at most 6 mV | | 2.18 to 2.97 mV | | trip |
| hysteresis_min: smallest side of the eight comparators | at least 4 mV | 11.19 mV | 10.19 mV | 9.52 mV | trip |
| hysteresis_max: largest side | at most 16 mV | 12.05 mV | 11.55 mV | 10.17 mV | trip |
| crossings_typical, crossings: missing, extra or out-of-order toggles in two periods of a 1 kHz sine, 0.08 V to 0.44 V | 0 | 0 | 0 | 0 | crossing |
| delay: worst of sixteen edges under a 1 mV/us ramp, from the static trip point | at most 2 us | 0.753 us | 0.990 us | 0.625 us | delay |
| wake_time: WAKE to READY, VIN 2 mV above level 3 (binding at slow_cold) | at most 20 us | | 13.70 us | | wake |
| wake_toggles: output toggles after READY (binding at slow_cold) | 0 | | 0 | | wake |
| active_power: supply, references and I_B, worst static input (binding at tt) | at most 35 uW | 24.36 uW | | | power |
| pd_current: from the supply and the references, powered down (binding at fast_hot) | at most 500 nA | | | 17.5 nA | power |
| pd_current_typical: stretch row at tt | at most 100 nA | 0.40 nA | | | power |
| model_agreement: largest distance of the sixteen modelled trip points from the macro's | at most 3 mV | 0.190 mV | 0.236 mV | 0.172 mV | model |
| sequencer_bench: failed checks of the sequencer's testbench around the model | 0 | 0 | | | logic |
| sequencer_reset: sequencer outputs unknown after reset | 0 | 0 | | | logic |
| sequencer_slack_slow, sequencer_slack_fast: worst setup or hold slack of the routed controller, 5% derate | at least 0 ns | | 0.305 ns (slow Liberty) | 0.097 ns (fast Liberty) | flow |
| sequencer_route: detailed-routing, antenna, slew, capacitance and fanout violations of the routed controller | 0 | 0 | | | flow |

The project's own rows for the slice enables and the controller (`signoff/prazo.toml`):

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| tracking_tokens: missing, extra or out-of-order tokens in TRACK mode, VIN 0.08 V to 0.44 V and back at 2 mV/us | 0 | 0 of 16 | 0 of 16 | 0 of 16 | tracking |
| tracking_power: TRACK mode, two slices on, worst static input, with ladder and I_B | at most 7 uW | 6.64 uW | | | track_power |
| bias_settled_at_slices: worst bias line from its final value as EN_COMP0 rises, over its step | at most 1% | | 0.048% | 0.084% | wake |
| controller_bench: failed checks of the controller's testbench around the model, both modes | 0 | 0 | | | logic |
| controller_full_tokens: token errors in FULL mode in that testbench | 0 | 0 | | | logic |
| controller_reset: controller outputs unknown after reset | 0 | 0 | | | logic |
| controller_wake_pin: WAKE to READY at the controller's pins, on the tracking bench | at most 15.70 us | 15.699 us | 15.699 us | 15.699 us | tracking |
| controller_netlist: failed checks of the controller's testbench on the routed netlist | 0 | 0 | | | flow |
| controller_netlist_reset, controller_netlist_full_tokens: unknown outputs after reset and FULL-mode token errors on the routed netlist | 0 | 0, 0 | | | flow |
| controller_power_asleep: routed controller asleep with MODE high, typical Liberty, from a VCD | at most 1 uW | 0.517 uW | | | flow |
| controller_power_full: the same in FULL mode with VIN static | at most 1 uW | 0.545 uW | | | flow |
| controller_power_track: the same in TRACK mode, four tokens in 4 ms | at most 1 uW | 0.600 uW | | | flow |

The macro's rows at I_B/4 (`signoff/lowbias.toml`, the same benches with the bench current at
0.156 uA, each row at the corner where a change would show first):

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| lowbias_delay: worst of sixteen edges under a 1 mV/us ramp, with one sg13g2 cell input on each OUTk (with 50 fF on each OUTk it exceeds 1.5 us at slow_cold, within the specification's 2 us) | at most 1.5 us | | 1.462 us | | delay |
| lowbias_hysteresis_min: smallest side of the eight comparators | at least 4 mV | | | 6.96 mV | trip |
| lowbias_bias_settled_at_slices: worst bias line as EN_COMP0 rises | at most 1% | | 0.334% | 0.206% | wake |
| lowbias_wake_time, lowbias_wake_toggles: WAKE to READY and toggles after it | at most 20 us, 0 | | 13.70 us, 0 | | wake |
| lowbias_tracking_tokens: token errors in TRACK mode under the 2 mV/us sweep | 0 | | 0 of 16 | | tracking |
| lowbias_active_power: FULL mode, worst static input | at most 35 uW | 6.49 uW | | | power |
| lowbias_tracking_power: TRACK mode, two slices on, worst static input | at most 7 uW | 1.90 uW | | | track_power |

The rest of the setting is `make lowbias` outside CI. Its run on commit e5324a3, before the
three-unit tail and the redrawn bias block, met 27 of its 28 rows: trip sigma at slow_cold from
the 30-sample Monte Carlo of 1.96 to 3.58 mV, hysteresis sides of 6.43 to 10.63 mV and a worst
delay of 1.71 us over the three corners and the two range corners, and no token error at tt,
slow_cold and fast_hot. It missed the bias block's unit-error row at tt (23.8%) and fast_hot
(32.3%) against 20%, because the bench's IBIAS sink pulled 3 to 11% more than 0.156 uA and the
macro's VSN starve unit ran high at that current (`doc/failures.rst`). The bias block as it
stands holds that row at both settings in `signoff/bias.toml`, 13.54% at worst (fast_hot,
I_B/4, in the run of 9249894). Before the three-unit tail the model's sets at I_B/4 (`make
params SETTING=lowbias` on commit bd0d94a) agreed with the macro within 0.146 mV at tt,
0.136 mV at slow_cold and 0.144 mV at fast_hot, and the ten-second ECG record in TRACK mode
gave 248 tokens and 22.37 mV rms rebuild error at I_B/4 against 242 tokens and 23.07 mV at
I_B (`make ecg-settings` on commit b89f446). The datasheet has the setting's figures.

The controller's clock passes the kit's clock gate (sg13g2_lgcp_1), which opens only while a
slice reads other than expected, MODE asks for a change, or some flop behind the gate would
take a new value. Only six flops and the gate see every edge of the 1 MHz clock. The routed
controller has 820 cells (fill, decap and antenna cells left out) and 6 flops on the
ungated clock. Its power comes from OpenSTA reading the VCD of a gate-level run of the routed
netlist in three scenes of 4 ms each:

| Scene | Slow Liberty | Typical Liberty | Fast Liberty |
|---|---|---|---|
| asleep, MODE high | 1.035 uW | 0.517 uW | 0.791 uW |
| FULL mode, VIN static | 1.110 uW | 0.545 uW | 0.827 uW |
| TRACK mode, four tokens | 1.146 uW | 0.600 uW | 0.893 uW |

With the macro's power and track_power rows at tt, the chip draws 24.91 uW in FULL mode and
7.24 uW in TRACK mode, and asleep the controller's 0.52 uW is nearly all of it. Before
the gate the controller drew about 8.6 uW in every scene, more than TRACK mode saves in the
macro.

The trip points come from ramps of 0.4 mV/us, so they lie about 0.5 mV beyond the static ones
at slow_cold, and the hysteresis figures include that. The delay runs from static trip points
found from the 0.4 mV/us and 1 mV/us ramps. The worst static input for active power is the
bottom of the VIN range, where every slice keeps current in its second stage. The
specification's wake-up rows run the sequencer alone, as the specification names it. Inside
the controller every output passes one more flop, and READY came 15.70 us after WAKE at all
three corners of the tracking bench.

Each drawn leaf and the top cell have a configuration of kind analog, and each passed the
kit's DRC with no error and matched its schematic in LVS in the clean-clone CI run of commit
c767777 (Running it), which gave the rows below:

| Configuration | Row on the drawn cell | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| `bank` | wrong output bits at nine static inputs | 0 | 0 | 0 |
| `bias` | worst unit current error, tail units from I_B and starve units from I_B/2 (at most 20%), at I_B and at I_B/4 | 3.44%, 4.98% | 9.51%, 4.33% | 1.96%, 13.54% |
| `bias` | bias lines from their rails in power-down (at most 10 mV) | 0.0002 mV | 0.0001 mV | 0.002 mV |
| `bias` | worst bias line error when EN_COMPk rises (at most 1%), at I_B and at I_B/4 | 0.0016%, 0.0018% | 0.0026%, 0.0009% | 0.0016%, 0.026% |
| `outstage` | slowest 10 to 90% edge into one cell input (at most 50 ns) | 22.2 ns | 20.5 ns | 24.3 ns |
| `outstage` | power-down output from its level (at most 50 mV) | 0.0001 mV | 0.00004 mV | 0.003 mV |
| `macro` | worst delay of the whole drawn macro, 1 mV/us, 50 fF on each OUTk (at most 2 us) | 0.773 us | 0.832 us | 0.714 us |

The `bias` rows of unit and line error are those of the run of 9249894 too. The datasheet's
Bias block section has the block's design.

`signoff/macro.toml` also checks the LEF (401 by 112 um, obstruction on Metal1 to Metal5,
every pin with its direction and use) and that the committed `layout/prazo.lef` and
`benches/top_wires.spice` equal the ones built. `signoff/review.toml` holds the block benches'
own rows, the review's cases and the macro's trip bench at the two corners of the supply,
temperature and process range where each hysteresis limit is nearest, slow, 1.32 V, 70 C and
fast, 1.08 V, 70 C, each held 2 mV inside the specification's limits. The CI run of c767777
gave a largest side of 13.40 mV at the first and a smallest of 9.31 mV at the second. It also
holds the exit from TRACK mode, where six slices join at once beside the two that bracket
VIN: no edge on those two outputs and no token at any of its four corners.
`signoff/pending` holds four rows of the project's own, each with its reason.
`lowbias.characterisation` is `make lowbias`, not rerun on the three-unit tail and the kicked
bias block. `ecg.records` is `make ecg`, `make ecg-settings` and `make ecg-die`, not rerun with
the parameter sets and the sigma file of the three-unit tail. `datasheet.figures` is the
datasheet's sections that still give figures of earlier runs, each marked as such.
`ci.budget` is the time of CI, over its budget in the last clean-clone run (Running it).

Outside CI, `make tracking-sine` ran the crossing bench's two periods of the 1 kHz sine with
the controller in TRACK mode: at tt on commit 82f819b, 32 tokens and 0 errors in 18 minutes,
and at slow_cold on commit 179d63d, 32 tokens and 0 errors in 10 minutes, both before the gate.
With the gated controller it ran at slow_cold on commit 9c4b45e: 32 tokens and 0 errors in
11 minutes. The gated controller was not run under the sine at tt.
`make slice-join` measured the power-up pulse of a slice that joins the TRACK window on the
extracted leaves at 0.156 uA and 0.625 uA (commit c7b7c0c): at most 0.259 us at slow_cold
and 0.276 us at tt at 0.156 uA, before the three-unit tail. With one sg13g2 cell input on
OUTk, N_SLICE = 3, whose first counted sample comes 1 us after the enable, keeps twice that
margin. With 50 fF on OUTk at I_B/4 the pulse is longer than half of the 1 us, while OUTk is
still right at the first counted sample. `make ecg` on commit 9c4b45e, with the gated
controller and the parameter sets before the three-unit tail, gave 242 tokens in each mode,
equal token logs and a rebuild error of 23.07 mV rms, as before the gate.

## Running it

On a fresh machine of this kind, from the project's root:

```
make layout      # the leaves' and the top cell's GDS, extractions, folded netlists, LEF and top wiring, in build/layout
make views       # copies the built LEF and top-level wiring over the committed ones
make benches     # every macro bench at tt, printing its figures (CORNER=slow_cold for another)
make params      # the model's parameter sets in model/params, from the model bench at each corner
make params SETTING=lowbias  # the sets at I_B/4 in model/params/lowbias, from benches/lowbias.toml, outside CI
make ecg         # ten seconds of a synthetic ECG through the controller and the model in both modes
make ecg-settings  # the same record in TRACK mode with the tt sets at I_B and at I_B/4, outside CI
make sigma       # the model's trip-point sigmas in model/params/sigma.txt, from the last whole sign-off run
make sigma-run   # the trip bench's Monte Carlo at slow_cold alone, then make sigma
make ecg-die SEED=N  # the ECG record on one mismatched die of the model
make flow        # the controller through the kit's OpenROAD flow, in build/flow
make tracking-sine  # the crossing bench's 1 kHz sine with the controller in TRACK mode, outside CI
make slice-join  # the power-up pulse of a slice joining the TRACK window at I_B/4 and I_B, outside CI
make corners     # each block's shortest bench at the range crossings, outside CI
make hysteresis-range  # the macro's trip bench at the eight extremes of the range, outside CI
make lowbias      # the macro at I_B/4, every row of benches/lowbias.toml, outside CI, log and verdict in build/lowbias
make plots       # the datasheet's plots, from the last whole sign-off run and a few own runs
make check       # what CI runs: build, tests, signoff run on every configuration, pending list
```

`bash .ci/run` installs what is missing and then runs `make check`. Its last run, on a clean
clone of commit c767777 with an empty HOME, a copy of the shared folder beside it and 8 cores,
took 2533 s (42.2 minutes) and 259 core-minutes (user and system time of every process it
started, from `/usr/bin/time`). It ended with bank, bias, lowbias, macro, outstage, prazo and
review SIGNOFF PASS, the pending list printed, and exit status 0. That is over the 30 minutes
and about 200 core-minutes that CI must keep (`signoff/pending`, ci.budget). `prazo.toml`
alone spent 1732 s on its benches and 740 s on its planted faults, and the other
configurations ran beside it. Spread over 2 cores the work is about 130 minutes, which was not
run. The four planted faults in `prazo.toml` were caught: `gate_busy_without_outputs` with 40
failed checks, `valid_code_ignores_bit7` with 5, `slice_mask_short` with 256 and
`crossed_output_stages` with a model distance of 40.2 mV. Its rows of `prazo.toml` and
`lowbias.toml` gave the figures of the run of 9249894 in the tables above to the digits shown,
but for model_agreement, 0.188, 0.237 and 0.170 mV at tt, slow_cold and fast_hot, and
lowbias_hysteresis_min, 6.97 mV. The trip deck changed its step and its Newton iterations
between the two runs.

Earlier clean-clone runs in the same way, before the three-unit tail, took 1441 s and 138
core-minutes (commit cdb27e1), 1351 s and 126 core-minutes (bd9827c, before the I_B/4
setting) and 1452 s and 139 core-minutes (8463297), each with the seven SIGNOFF PASS and exit
status 0. That of commit 2d3a4c4, with the three-unit tail, took 30.4 minutes and 184
core-minutes and ended with exit status 2, when one trip Monte Carlo sample stopped. Since
c767777 only documents and the pending list have changed.
No `signoff run --release` was made.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, 0 C to 70 C |
| VIN | in | signal, 0.08 V to 0.44 V, from a 10 kOhm source |
| VREFH, VREFL | in | references of 0.40 V and 0.12 V, each through 100 Ohm |
| IBIAS | in | bias current sink. The bench pulls I_B out of the pin through an NMOS mirror, 0.625 uA, or 0.156 uA in `signoff/lowbias.toml` (the parameter `ibias_bench` of `benches/fixtures.spice`); I_B comes from VDD through the macro and counts in its power. It must be static while READY is high |
| EN_BIAS, EN_LADDER | in | active-high enables from the controller, driven by sg13g2 buffers |
| EN_COMP0 to EN_COMP7 | in | active-high enable of slice k and its output stage, one flop each in the controller |
| OUT0 to OUT7 | out | OUTk is high while VIN is above level k, and each drives one sg13g2 cell input, 50 fF at most with its routing. While EN_COMPk is low OUTk holds its power-down level, high for OUT7 and low for the others, so the pattern with every slice off is no thermometer code |

Level k is VREFL + k·(VREFH − VREFL)/7.

The LEF gives VIN, VREFH, VREFL and IBIAS as analog inputs, the enables as signal inputs,
OUTk as signal outputs and VDD and VSS as power and ground.

The controller (`rtl/controller.sv`, holding the sequencer's state machine
`rtl/sequencer_core.sv`, the tracker `rtl/tracker.sv` and the clock gate `rtl/clock_gate.sv`)
has
ports CLK, RST_N, WAKE, MODE, CODE[7:0], EN_BIAS, EN_LADDER, EN_COMP[7:0], READY, FAULT,
TRACKING, UP, DN and LEVEL[3:0], and parameters N_BIAS = 4, N_LADDER = 1, N_SETTLE = 3,
N_TIMEOUT = 32 and N_SLICE = 3 clock cycles. MODE high asks for TRACK mode. UP and DN are
one-cycle strobes with LEVEL the new level, given only while READY is high. The datasheet
(`doc/datasheet.rst`, Controller) has the timing, the clocking and the TRACK mode slew limit
of (40 mV − 3·√2·σ) / (N_SLICE + 5) per cycle, 3.3 mV/us at 1 MHz with σ = 3.12 mV, the
largest trip sigma before the three-unit tail (2.97 mV with it). The specification's sequencer
is `rtl/sequencer.sv`, the same state machine with its own synchronisers.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | ladder, comparator, bank (ladder and eight slices), bias, outstage, and the top level prazo |
| layout/ | the Magic scripts of the slice, the ladder, the bank, the bias block, the output stage and the top cell, the GDS, flattening, LEF and picture steps, and the committed LEF `prazo.lef` |
| benches/ | ngspice decks: macro benches, block benches, the bench-side wire loads and the top cell's generated wiring |
| rtl/, tb/ | the controller, sequencer and tracker and the clock gate's wrapper, their testbenches around the model, their d_cosim wrappers (the controller's with its clock inside), the power scenes of the routed controller, and the model's trip-ramp and ECG testbenches |
| model/ | the real-number model of the macro and its committed parameter sets |
| flow/ | the controller's OpenROAD flow: configuration, constraints, the run script, and the OpenSTA scripts for timing, the ungated flops and the power of each scene |
| scripts/ | Tcl measurements that the benches call, the model's parameter and comparison scripts, the ECG generator and event count, the routed controller's netlist runs and scene powers, the joining slice's pulse, the plots, the hysteresis-range summary, the top-level wiring and the script that folds the extracted netlist, tested in tests/ |
| signoff/ | configurations, the copy of the locked limits, and the pending list |
| doc/ | design review, design failures, datasheet |

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog,
Verilator, Yosys with read_slang, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`,
Magic, Netgen, KLayout, a Python (`$PYTHON_EXE`) with the
klayout module, Tcl 8.6 with tcltest, GNU make (and gnuplot for `make plots` alone), the IHP
SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine.

The machine must set three variables, and `.ci/run` stops with an error naming any that is
unset or wrong:

| Variable | Names | On this kind of machine |
|---|---|---|
| PDK_ROOT | the folder that holds the kit's `ihp-sg13g2` folder | set by the machine |
| FLOW_HOME | the OpenROAD flow scripts' `flow` folder, with the `ihp-sg13g2` platform | /opt/orfs/flow |
| PYTHON_EXE | a Python that imports the klayout module | /opt/eda/bin/python3 |
 `signoff run` judges each
configuration in `signoff/` against the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.
