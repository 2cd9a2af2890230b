# Prazo

Prazo is a power-gated level-crossing converter macro for a wearable ECG patch chip in IHP
SG13G2. Eight continuous-time comparators watch fixed levels from 0.12 V to 0.40 V in 40 mV
steps and wake the microcontroller only when the amplified ECG crosses one of them. Each
comparator's hysteresis is set by a layout ratio: its PMOS input pair runs in weak inversion
and its cross-coupled NMOS loads are 7/5 of its diode loads, counted in unit fingers, so each
side of the hysteresis is close to n·UT·ln(7/5). A SystemVerilog sequencer clocked at 1 MHz
wakes the macro in order and raises READY once the code is a settled thermometer code.

Every block is hand-written SPICE on the kit's 1.2 V MOS and rppd resistors. Nothing is drawn
yet, so every figure below comes from the schematic with estimated wire loads.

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

Figures from the schematic, with estimated wire loads, from one run each of
`signoff sim signoff/prazo.toml BENCH --corner CORNER --samples 0` (no mismatch). Corners:
tt is typical, 1.2 V, 27 C; slow_cold is slow, 1.08 V, 0 C; fast_hot is fast, 1.32 V, 70 C.

| Row | Limit | tt | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| crossings_typical, crossings: missing, extra or out-of-order toggles in two periods of a 1 kHz sine, 0.08 V to 0.44 V | 0 | 0 | 0 | 0 | crossing |
| hysteresis_min: smallest side of the eight comparators | at least 4 mV | 12.12 mV | 11.33 mV | 8.91 mV | trip |
| hysteresis_max: largest side | at most 16 mV | 12.69 mV | 12.08 mV | 9.49 mV | trip |
| delay: worst of sixteen edges under a 1 mV/us ramp | at most 2 us | 0.743 us | 1.185 us | 0.523 us | delay |
| wake_time: WAKE to READY, VIN 2 mV above level 3 (binding at slow_cold) | at most 20 us | 13.70 us | 13.70 us | 13.70 us | wake |
| wake_toggles: output toggles after READY (binding at slow_cold) | 0 | 0 | 0 | 0 | wake |
| active_power: supply, references and I_B, static input (binding at tt) | at most 35 uW | 13.11 uW | 11.35 uW | 14.89 uW | power |
| pd_current: from the supply and the references, powered down (binding at fast_hot) | at most 500 nA | 0.47 nA | 0.03 nA | 24.2 nA | power |
| pd_current_typical: stretch row at tt | at most 100 nA | 0.47 nA | | | power |

The trip points are taken from ramps of 0.1 mV/us, so they lie an estimated 0.15 mV beyond the
static ones. The hysteresis figures include that. The trip-point sigma rows take the 30-sample
Monte Carlo with fixed seeds at slow_cold. One run of
`signoff sim signoff/prazo.toml trip --corner slow_cold` on the schematic gave sigmas of
2.21 mV to 3.36 mV over the sixteen trip points, the largest on the falling trip point of
comparator 6, against the limit of 6 mV. The specification asks for that figure after
extraction, which waits for the layout.

Not yet measured or not yet met, each with its reason in `signoff/pending`: every figure
after extraction (nothing is drawn), the model's agreement (no model yet), and the sequencer's
bench, reset test and flow rows in sign-off. `make check` prints that list.

## Running it

On a fresh machine of this kind, from the project's root:

```
make benches     # every macro bench at tt, printing its figures (CORNER=slow_cold for another)
make check       # what CI runs: build, tests, signoff run on every configuration, pending list
```

`bash .ci/run` installs what is missing and then runs `make check`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.08 V to 1.32 V, 0 C to 70 C |
| VIN | in | signal, 0.08 V to 0.44 V, from a 10 kOhm source |
| VREFH, VREFL | in | references of 0.40 V and 0.12 V, each through 100 Ohm |
| IBIAS | in | bias current sink. The bench pulls I_B = 0.5 uA out of the pin through an NMOS mirror; I_B comes from VDD through the macro and counts in its power |
| EN_BIAS, EN_LADDER, EN_COMP | in | active-high enables from the sequencer, driven by sg13g2 buffers |
| OUT0 to OUT7 | out | OUTk is high while VIN is above level k, and each drives one sg13g2 cell input. While EN_COMP is low the outputs hold OUT7 high and OUT0 to OUT6 low, which is no thermometer code |

Level k is VREFL + k·(VREFH − VREFL)/7.

The sequencer (`rtl/sequencer.sv`) has ports CLK, RST_N, WAKE, CODE[7:0], EN_BIAS, EN_LADDER,
EN_COMP, READY and FAULT, and parameters N_BIAS = 4, N_LADDER = 1, N_SETTLE = 3 and
N_TIMEOUT = 32 clock cycles.

## Layout of the project

| Folder | Contents |
|---|---|
| spice/ | ladder, bias, comparator, outstage, and the top level prazo |
| benches/ | ngspice decks: macro benches and block benches |
| rtl/, tb/ | the sequencer, its testbench and its d_cosim wrapper |
| scripts/ | Tcl measurements that the benches call, tested in tests/ |
| signoff/ | configurations, the copy of the locked limits, and the pending list |
| doc/ | design review, design failures, datasheet |

## Tools

The project needs ngspice 45 with d_cosim and Icarus Verilog support, Icarus Verilog,
Verilator, Yosys with read_slang, Tcl 8.6 with tcltest, GNU make (and gnuplot for
`make plots` alone), the IHP SG13G2 kit under
`$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff run` judges each
configuration in `signoff/` against the specification's limits. Only a run whose last line is
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in
`signoff/pending`.
