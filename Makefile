empty :=
space := $(empty) $(empty)
comma := ,
CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trip delay power crossing wake tracking track_power model logic
CORNER ?= tt
SIM = signoff sim signoff/prazo.toml
RUNS = build/signoff/prazo.sim

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT = build/layout

.PHONY: all cosim layout tracking-sine slice-join test test-scripts test-rtl lint views benches corners hysteresis-range lowbias plots params sigma sigma-run ecg ecg-settings ecg-die flow signoff check pending clean

all: cosim layout

# SEQUENCER FOR D_COSIM
SEQUENCER_RTL := rtl/sequencer_core.sv rtl/sequencer.sv
CONTROLLER_RTL := rtl/clock_gate.sv rtl/sequencer_core.sv rtl/tracker.sv rtl/controller.sv

build/cosim/sequencer_cosim.vvp: $(SEQUENCER_RTL) tb/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ $(SEQUENCER_RTL) tb/sequencer_cosim.sv

# CONTROLLER FOR D_COSIM, WITH ITS CLOCK INSIDE THE WRAPPER
build/cosim/controller_cosim.vvp: $(CONTROLLER_RTL) tb/controller_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s controller_cosim -o $@ $(CONTROLLER_RTL) tb/controller_cosim.sv

cosim: build/cosim/sequencer_cosim.vvp build/cosim/controller_cosim.vvp

# LAYOUT
# Each leaf is drawn by its own Magic run in its own folder, because every run writes its
# generated device cells as .mag files into the folder it runs in. The kit's EXTBlock layer is
# added over the rppd bars of Magic's GDS, and the bank's flat extraction is folded back into
# multi-finger devices for the macro's runs.
$(LAYOUT)/bank.gds: layout/bank.tcl layout/slice.tcl layout/ladder.tcl layout/extblock.py
	rm -rf $(LAYOUT)/bank && mkdir -p $(LAYOUT)/bank
	cd $(LAYOUT)/bank && $(MAGIC) ../../../layout/bank.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $(LAYOUT)/bank/bank_magic.gds
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)/bank/bank_magic.gds $@

$(LAYOUT)/bias.gds: layout/bias.tcl layout/slice.tcl
	rm -rf $(LAYOUT)/bias && mkdir -p $(LAYOUT)/bias
	cd $(LAYOUT)/bias && $(MAGIC) ../../../layout/bias.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $(LAYOUT)/bias/bias_magic.gds
	cp $(LAYOUT)/bias/bias_magic.gds $@

$(LAYOUT)/outstage.gds: layout/outstage.tcl layout/slice.tcl
	rm -rf $(LAYOUT)/outstage && mkdir -p $(LAYOUT)/outstage
	cd $(LAYOUT)/outstage && $(MAGIC) ../../../layout/outstage.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $(LAYOUT)/outstage/outstage_magic.gds
	cp $(LAYOUT)/outstage/outstage_magic.gds $@

$(LAYOUT)/bank_folded.spice: $(LAYOUT)/bank.gds spice/bank.spice spice/ladder.spice spice/comparator.spice scripts/fold.tcl
	rm -f $@
	signoff extract signoff/bank.toml bank
	tclsh scripts/fold.tcl build/extracted/bank.spice $@

# The top cell reads each leaf as one flat cell and draws only wires. Magic's abstract lists
# the pins, and layout/lef.py puts the obstruction over the whole macro.
MAX_OUT_LOAD_FF = 50

$(LAYOUT)/prazo.gds: layout/prazo.tcl layout/flatten.py $(LAYOUT)/bank.gds $(LAYOUT)/bias.gds $(LAYOUT)/outstage.gds
	rm -rf $(LAYOUT)/prazo && mkdir -p $(LAYOUT)/prazo
	for cell in bank bias outstage; do $(PYTHON_EXE) layout/flatten.py $(LAYOUT)/$$cell.gds $$cell $(LAYOUT)/prazo/$$cell.gds || exit 1; done
	cd $(LAYOUT)/prazo && $(MAGIC) ../../../layout/prazo.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $(LAYOUT)/prazo/prazo_magic.gds && test -s $(LAYOUT)/prazo/prazo_magic.lef
	cp $(LAYOUT)/prazo/prazo_magic.gds $@

$(LAYOUT)/prazo.lef: $(LAYOUT)/prazo.gds layout/lef.py
	$(PYTHON_EXE) layout/lef.py $(LAYOUT)/prazo/prazo_magic.lef $(MAX_OUT_LOAD_FF) $@

$(LAYOUT)/prazo_folded.spice: $(LAYOUT)/prazo.gds $(wildcard spice/*.spice) scripts/fold.tcl
	rm -f $@
	signoff extract -D folded= signoff/macro.toml prazo
	tclsh scripts/fold.tcl build/extracted/prazo.spice $@

# What the top cell's wiring adds to each top-level net, for the macro runs that simulate the
# leaves' extractions; committed as benches/top_wires.spice and compared by signoff/macro.toml.
$(LAYOUT)/top_wires.spice: $(LAYOUT)/prazo_folded.spice $(LAYOUT)/bank_folded.spice $(LAYOUT)/bias.gds $(LAYOUT)/outstage.gds scripts/topwires.tcl
	signoff extract signoff/bias.toml bias
	signoff extract signoff/outstage.toml outstage
	tclsh scripts/topwires.tcl build/extracted/prazo.spice build/extracted/bank.spice build/extracted/bias.spice \
	    build/extracted/outstage.spice $@

layout: $(LAYOUT)/bank_folded.spice $(LAYOUT)/prazo_folded.spice $(LAYOUT)/prazo.lef $(LAYOUT)/top_wires.spice

# The committed LEF and top-level wiring, remade from the layout.
views: layout
	cp $(LAYOUT)/prazo.lef layout/prazo.lef
	cp $(LAYOUT)/top_wires.spice benches/top_wires.spice

# TESTS
test: test-scripts test-rtl lint

test-scripts:
	tclsh tests/all.tcl

# The sequencer's testbench runs around the macro model with the committed typical parameters;
# the logic bench of signoff/prazo.toml runs it with parameters made at that corner.
build/tb/sequencer_tb.vvp: $(SEQUENCER_RTL) model/prazo.sv tb/sequencer_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -Wall -o $@ $(SEQUENCER_RTL) model/prazo.sv tb/sequencer_tb.sv

build/tb/prazo_model_tb.vvp: model/prazo.sv tb/prazo_model_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -Wall -o $@ model/prazo.sv tb/prazo_model_tb.sv

build/tb/controller_tb.vvp: $(CONTROLLER_RTL) model/prazo.sv tb/controller_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -Wall -o $@ $(CONTROLLER_RTL) model/prazo.sv tb/controller_tb.sv

# The mismatch testbench draws 1000 dice in one run, once from the nominal start and once from
# a die given by its plusarg.
SIGMA_FILE = model/params/sigma.txt

build/tb/prazo_mismatch_tb.vvp: model/prazo.sv tb/prazo_mismatch_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -Wall -o $@ model/prazo.sv tb/prazo_mismatch_tb.sv

test-rtl: build/tb/sequencer_tb.vvp build/tb/prazo_model_tb.vvp build/tb/controller_tb.vvp build/tb/prazo_mismatch_tb.vvp
	vvp -n build/tb/prazo_model_tb.vvp +prazo_params=model/params/tt.txt
	vvp -n build/tb/prazo_mismatch_tb.vvp +prazo_params=model/params/tt.txt +prazo_sigma=$(SIGMA_FILE)
	vvp -n build/tb/prazo_mismatch_tb.vvp +prazo_params=model/params/slow_cold.txt +prazo_sigma=$(SIGMA_FILE) +prazo_seed=271828
	vvp -n build/tb/sequencer_tb.vvp +prazo_params=model/params/tt.txt
	vvp -n build/tb/controller_tb.vvp +prazo_params=model/params/tt.txt

NO_LATCHES = select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*

# read_slang defines SYNTHESIS, so Yosys sees the kit's clock gate, read here as a black box
# from the typical Liberty, while Verilator lints the gate's latch model. The controller must
# then hold exactly one kit clock gate.
STDCELL_LIBERTY = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib

lint:
	verilator --lint-only -Wall --top-module sequencer $(SEQUENCER_RTL)
	verilator --lint-only -Wall --top-module controller $(CONTROLLER_RTL)
	yosys -q -p 'read_slang $(SEQUENCER_RTL); synth -top sequencer; check -assert; $(NO_LATCHES)'
	yosys -q -p 'read_liberty -lib $(STDCELL_LIBERTY); read_slang $(CONTROLLER_RTL); synth -top controller; check -assert; $(NO_LATCHES); select -assert-count 1 t:sg13g2_lgcp_1'

# MAIN JOB: EVERY BENCH AT ONE CORNER
benches: cosim layout
	for bench in $(BENCHES); do $(SIM) $$bench --corner $(CORNER) --samples 0 || exit 1; done

# DATASHEET PLOTS
# The macro's plots are read from the last whole run of signoff/prazo.toml ('make signoff' or
# CI), SIGNED, so that they show the signed-off runs. The slice's delay against ramp rate and
# its noise come from runs of their own, and the power split from the committed parameters.
SIGNED ?= build/signoff/prazo/spec
CORNER_SIM = signoff sim benches/corners.toml

plots: layout
	test -d $(SIGNED)/trip/slow_cold_sample_30 || { echo "error: $(SIGNED) holds no whole sign-off run" >&2; exit 1; }
	mkdir -p build/plots
	for corner in tt slow_cold fast_hot; do \
	    $(CORNER_SIM) delay_rates --corner $$corner --samples 0 || exit 1; \
	    cp build/signoff/corners.sim.delay_rates/spec/delay_rates/$$corner/post.log build/plots/rates_$$corner.log; \
	    $(CORNER_SIM) slice_noise --corner $$corner --samples 0 > build/plots/noise_$$corner.log || exit 1; \
	    cat build/plots/noise_$$corner.log; \
	done
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/bank.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/bank_layout.png
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/prazo.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/prazo_layout.png
	tclsh scripts/plots.tcl -crossing $(SIGNED)/crossing/tt/crossing.txt -tracking $(SIGNED)/tracking/tt/tracking.txt -wake $(SIGNED)/wake/slow_cold/wake.txt \
	    -trip_tt $(SIGNED)/trip/tt/post.log -trip_slow_cold $(SIGNED)/trip/slow_cold/post.log \
	    -trip_fast_hot $(SIGNED)/trip/fast_hot/post.log -samples '$(SIGNED)/trip/slow_cold_sample_*/post.log' \
	    -rates build/plots -params model/params -out doc

# MODEL PARAMETER SETS
# The sets for the chip's own simulations, each from the model bench's block runs at its corner.
PARAM_CORNERS := tt slow_cold fast_hot

# 'make params SETTING=lowbias' makes the sets at I_B/4 in model/params/lowbias from the model
# bench of benches/lowbias.toml, the three corners side by side.
SETTING ?=

ifeq ($(SETTING),)
params: layout
	mkdir -p model/params
	for corner in $(PARAM_CORNERS); do \
	    $(SIM) model --corner $$corner --samples 0 || exit 1; \
	    { echo "# Copied by 'make params' from the model bench's run at $$corner."; \
	      cat $(RUNS).model/spec/model/$$corner/params/params.txt; } > model/params/$$corner.txt; \
	done
else
params: layout benches/$(SETTING).toml
	mkdir -p model/params/$(SETTING)
	signoff sim benches/$(SETTING).toml model --corner $(subst $(space),$(comma),$(PARAM_CORNERS)) --samples 0 -j 3
	for corner in $(PARAM_CORNERS); do \
	    { echo "# Copied by 'make params SETTING=$(SETTING)' from the model bench's run at $$corner of benches/$(SETTING).toml."; \
	      cat build/signoff/$(SETTING).sim.model/spec/model/$$corner/params/params.txt; } > model/params/$(SETTING)/$$corner.txt || exit 1; \
	done
endif

# MODEL SIGMAS
# The trip-point sigmas of the model's mismatch mode, from the trip bench's Monte Carlo at
# slow_cold in the last whole run of signoff/prazo.toml (SIGNED). 'make sigma-run' runs that
# Monte Carlo alone on three cores and makes the file from it.
SIGMA_SAMPLES = 30

sigma:
	tclsh scripts/sigma.tcl $(SIGNED) $(SIGMA_FILE) -samples $(SIGMA_SAMPLES)

sigma-run: layout
	$(SIM) trip --corner slow_cold --samples $(SIGMA_SAMPLES) -j 3
	tclsh scripts/sigma.tcl $(RUNS).trip/spec $(SIGMA_FILE) -samples $(SIGMA_SAMPLES)

# ECG RECORD ON THE MODEL
# Ten seconds of the synthetic ECG in tests/cases through the controller and the model with the
# typical parameters, outside CI. The two modes run side by side, FULL throughout and TRACK from
# READY on, and their token logs must be equal. FULL mode also logs every output edge.
ECG_SOURCES := $(CONTROLLER_RTL) model/prazo.sv tb/prazo_ecg_tb.sv
ECG_PARAMS = model/params/tt.txt
ECG_RUN = vvp -n build/model/ecg.vvp +prazo_params=$(ECG_PARAMS) +record=tests/cases/ecg_10s.txt

build/model/ecg.vvp: $(ECG_SOURCES)
	mkdir -p build/model
	iverilog -g2012 -Wall -o $@ $(ECG_SOURCES)

ecg: build/model/ecg.vvp tests/cases/ecg_10s.txt $(ECG_PARAMS)
	rm -f build/model/ecg_*.txt build/model/ecg_*.log
	$(ECG_RUN) +mode=full +tokens=build/model/ecg_full_tokens.txt +summary=build/model/ecg_full_summary.txt \
	    +events=build/model/ecg_full_events.txt > build/model/ecg_full.log 2>&1 & full=$$!; \
	$(ECG_RUN) +mode=track +tokens=build/model/ecg_track_tokens.txt +summary=build/model/ecg_track_summary.txt \
	    > build/model/ecg_track.log 2>&1 & track=$$!; \
	status=0; wait $$full || status=1; wait $$track || status=1; \
	cat build/model/ecg_full.log build/model/ecg_track.log; \
	! grep -Eq '^(ERROR|FATAL|VVP ERROR)' build/model/ecg_full.log build/model/ecg_track.log && exit $$status
	tclsh scripts/events.tcl tests/cases/ecg_10s.txt build/model/ecg_full_events.txt -vrefl 0.12 -vrefh 0.40 \
	    > build/model/ecg_full_outputs.txt
	sed 's/^/full_outputs_/' build/model/ecg_full_outputs.txt
	tclsh scripts/modes.tcl tests/cases/ecg_10s.txt -full build/model/ecg_full_tokens.txt \
	    -track build/model/ecg_track_tokens.txt -full_summary build/model/ecg_full_summary.txt \
	    -track_summary build/model/ecg_track_summary.txt -vrefl 0.12 -vrefh 0.40 > build/model/ecg_figures.txt; \
	status=$$?; cat build/model/ecg_figures.txt; exit $$status

# ECG RECORD IN TRACK MODE AT EACH BIAS SETTING
# The same record in TRACK mode with the typical set of each setting, outside CI: ib is the
# bench current of signoff/prazo.toml, lowbias that of benches/lowbias.toml. The model warns
# when IBIAS lies outside half to twice its set's I_B, and a warning fails the run.
ECG_SETTINGS := ib lowbias
ECG_PARAMS_ib := model/params/tt.txt
ECG_IBIAS_ib := 0.625e-6
ECG_PARAMS_lowbias := model/params/lowbias/tt.txt
ECG_IBIAS_lowbias := 0.156e-6

ecg-settings: build/model/ecg.vvp tests/cases/ecg_10s.txt $(foreach setting,$(ECG_SETTINGS),$(ECG_PARAMS_$(setting)))
	rm -f build/model/ecg_setting_*
	pids=""; $(foreach setting,$(ECG_SETTINGS),vvp -n build/model/ecg.vvp +prazo_params=$(ECG_PARAMS_$(setting)) \
	    +ibias=$(ECG_IBIAS_$(setting)) +record=tests/cases/ecg_10s.txt +mode=track \
	    +tokens=build/model/ecg_setting_$(setting)_tokens.txt +summary=build/model/ecg_setting_$(setting)_summary.txt \
	    > build/model/ecg_setting_$(setting).log 2>&1 & pids="$$pids $$!";) \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for setting in $(ECG_SETTINGS); do \
	    cat build/model/ecg_setting_$$setting.log; \
	    ! grep -Eq '^(ERROR|FATAL|VVP ERROR|WARNING)' build/model/ecg_setting_$$setting.log || status=1; \
	done; exit $$status
	status=0; for setting in $(ECG_SETTINGS); do \
	    tclsh scripts/settings.tcl tests/cases/ecg_10s.txt -setting $$setting -tokens build/model/ecg_setting_$${setting}_tokens.txt \
	        -summary build/model/ecg_setting_$${setting}_summary.txt -vrefl 0.12 -vrefh 0.40 || status=1; \
	done > build/model/ecg_settings.txt; \
	cat build/model/ecg_settings.txt; exit $$status

# ECG RECORD ON ONE DIE
# The record of 'make ecg' on the die of SEED in the model's mismatch mode, outside CI, in its
# own folder. The two modes' token logs must still be equal.
SEED ?= 1
ECG_DIE = build/model/die_$(SEED)
ECG_DIE_RUN = $(ECG_RUN) +prazo_sigma=$(SIGMA_FILE) +prazo_seed=$(SEED)

ecg-die: build/model/ecg.vvp tests/cases/ecg_10s.txt $(ECG_PARAMS) $(SIGMA_FILE)
	rm -rf $(ECG_DIE) && mkdir -p $(ECG_DIE)
	$(ECG_DIE_RUN) +mode=full +tokens=$(ECG_DIE)/full_tokens.txt +summary=$(ECG_DIE)/full_summary.txt \
	    +events=$(ECG_DIE)/full_events.txt > $(ECG_DIE)/full.log 2>&1 & full=$$!; \
	$(ECG_DIE_RUN) +mode=track +tokens=$(ECG_DIE)/track_tokens.txt +summary=$(ECG_DIE)/track_summary.txt \
	    > $(ECG_DIE)/track.log 2>&1 & track=$$!; \
	status=0; wait $$full || status=1; wait $$track || status=1; \
	cat $(ECG_DIE)/full.log $(ECG_DIE)/track.log; \
	! grep -Eq '^(ERROR|FATAL|VVP ERROR)' $(ECG_DIE)/full.log $(ECG_DIE)/track.log && exit $$status
	tclsh scripts/events.tcl tests/cases/ecg_10s.txt $(ECG_DIE)/full_events.txt -vrefl 0.12 -vrefh 0.40 \
	    > $(ECG_DIE)/full_outputs.txt
	sed 's/^/full_outputs_/' $(ECG_DIE)/full_outputs.txt
	tclsh scripts/modes.tcl tests/cases/ecg_10s.txt -full $(ECG_DIE)/full_tokens.txt \
	    -track $(ECG_DIE)/track_tokens.txt -full_summary $(ECG_DIE)/full_summary.txt \
	    -track_summary $(ECG_DIE)/track_summary.txt -vrefl 0.12 -vrefh 0.40 > $(ECG_DIE)/figures.txt; \
	status=$$?; cat $(ECG_DIE)/figures.txt; exit $$status

# CONTROLLER FLOW
# A fresh folder each run, because the flow's make would reuse stale results.
flow:
	rm -rf build/flow
	bash flow/run.sh build/flow

# HYSTERESIS RANGE
# The macro's trip bench at the eight extremes of process, supply and temperature, outside CI.
# It fails unless the worst corner of each limit is the one that signoff/review.toml names.
RANGE_CORNERS := slow_cold slow_cold_high slow_hot_low slow_hot_high fast_cold_low fast_cold_high fast_hot_low fast_hot

hysteresis-range: layout
	signoff sim benches/corners.toml trip --corner $(subst $(space),$(comma),$(RANGE_CORNERS)) --samples 0 -j 4 --out build/range
	tclsh scripts/range.tcl build/range/spec/trip -corners "$(RANGE_CORNERS)" -min_corner fast_hot_low -max_corner slow_hot_high \
	    | tee build/range/hysteresis.txt

# LOW-BIAS SETTING
# The macro at I_B/4 outside CI: the rows of signoff/lowbias.toml with the rest of the setting
# in benches/lowbias.toml. The log and the verdict stay in build/lowbias whether the run passes
# or fails, and the target exits with the run's status.
LOWBIAS = build/lowbias

lowbias: cosim layout
	rm -rf $(LOWBIAS) && mkdir -p $(LOWBIAS)
	signoff run benches/lowbias.toml -j 3 --out $(LOWBIAS)/run > $(LOWBIAS)/lowbias.log 2>&1; status=$$?; \
	cat $(LOWBIAS)/lowbias.log; tail -n 1 $(LOWBIAS)/lowbias.log > $(LOWBIAS)/verdict.txt; exit $$status

# TRACK MODE UNDER THE CROSSING SINE
# Two periods of the 1 kHz sine with the controller in TRACK mode on the macro, outside CI.
tracking-sine: cosim layout
	signoff sim benches/corners.toml tracking_sine --corner $(CORNER) --samples 0

# JOINING SLICE
# The power-up pulse of a slice that joins the TRACK window, at I_B/4 and at I_B, outside CI.
# N_SLICE is set from the slow_cold figures.
JOIN_CORNERS := slow_cold tt fast_hot

slice-join: layout
	signoff sim benches/corners.toml slice_join --corner $(subst $(space),$(comma),$(JOIN_CORNERS)) --samples 0 -j 2

# RANGE CROSSINGS
# Each block's shortest bench once at each crossing of the specification's ranges, outside CI.
CROSSINGS := slow_cold fast_hot_low slow_bcs fast_wcs
CROSSING_BENCHES := ladder_block bias_block comparator_op sequencer_demo

corners: cosim
	status=0; for corner in $(CROSSINGS); do for bench in $(CROSSING_BENCHES); do \
	    signoff sim benches/corners.toml $$bench --corner $$corner --samples 0 || status=1; \
	done; done; exit $$status

# SIGN-OFF
# The configurations run side by side, each into its own log, which is printed whole in turn.
signoff: cosim layout
	mkdir -p build/logs
	for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config > build/logs/$$name.log 2>&1 & echo $$! > build/logs/$$name.pid; \
	done; \
	status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    wait $$(cat build/logs/$$name.pid) || status=1; \
	    echo; cat build/logs/$$name.log; \
	done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The pending list is printed after the verdicts, whether or not a configuration failed.
check: test
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
