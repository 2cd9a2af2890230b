CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trip delay power crossing wake
CORNER ?= tt
SIM = signoff sim signoff/prazo.toml
RUNS = build/signoff/prazo.sim

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
LAYOUT = build/layout

.PHONY: all cosim layout test test-scripts test-rtl lint benches corners plots signoff check pending clean

all: cosim layout

# SEQUENCER FOR D_COSIM
build/cosim/sequencer_cosim.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer.sv tb/sequencer_cosim.sv

cosim: build/cosim/sequencer_cosim.vvp

# BANK LAYOUT
# Magic writes the GDS, the kit's EXTBlock layer is added over the rppd bars, and the flat
# extraction is folded back into multi-finger devices for the macro's runs.
$(LAYOUT)/bank.gds: layout/bank.tcl layout/slice.tcl layout/ladder.tcl layout/extblock.py
	rm -rf $(LAYOUT) && mkdir -p $(LAYOUT)
	cd $(LAYOUT) && $(MAGIC) ../../layout/bank.tcl > magic.log 2>&1 || { cat magic.log; exit 1; }
	test -s $(LAYOUT)/bank_magic.gds
	$(PYTHON_EXE) layout/extblock.py $(LAYOUT)/bank_magic.gds $@

$(LAYOUT)/bank_folded.spice: $(LAYOUT)/bank.gds spice/bank.spice spice/ladder.spice spice/comparator.spice scripts/fold.tcl
	signoff extract signoff/bank.toml bank
	tclsh scripts/fold.tcl build/extracted/bank.spice $@

layout: $(LAYOUT)/bank_folded.spice

# TESTS
test: test-scripts test-rtl lint

test-scripts:
	tclsh tests/all.tcl

build/tb/sequencer_tb.vvp: rtl/sequencer.sv tb/sequencer_tb.sv
	mkdir -p build/tb
	iverilog -g2012 -Wall -o $@ rtl/sequencer.sv tb/sequencer_tb.sv

test-rtl: build/tb/sequencer_tb.vvp
	vvp -n build/tb/sequencer_tb.vvp

lint:
	verilator --lint-only -Wall rtl/sequencer.sv
	yosys -q -p 'read_slang rtl/sequencer.sv; synth -top sequencer; check -assert; select -assert-none t:$$dlatch t:$$adlatch t:$$dlatchsr t:$$_DLATCH_* t:$$_DLATCHSR_* t:$$_SR_*'

# MAIN JOB: EVERY BENCH AT ONE CORNER
benches: cosim layout
	for bench in $(BENCHES); do $(SIM) $$bench --corner $(CORNER) --samples 0 || exit 1; done

# DATASHEET PLOTS
# Runs the benches that the plots show, one after another, and keeps what each wrote.
plots: cosim layout
	mkdir -p build/plots
	$(SIM) crossing --corner tt --samples 0
	cp $(RUNS).crossing/spec/crossing/tt/crossing.txt build/plots/crossing_tt.txt
	$(SIM) wake --corner slow_cold --samples 0
	cp $(RUNS).wake/spec/wake/slow_cold/wake.txt build/plots/wake_slow_cold.txt
	for corner in tt slow_cold fast_hot; do \
	    $(SIM) trip --corner $$corner --samples 0 || exit 1; \
	    cp $(RUNS).trip/spec/trip/$$corner/post.log build/plots/trip_$$corner.log; \
	done
	$(PYTHON_EXE) layout/png.py $(LAYOUT)/bank.gds $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp doc/bank_layout.png
	tclsh scripts/plots.tcl -crossing build/plots/crossing_tt.txt -wake build/plots/wake_slow_cold.txt \
	    -trip_tt build/plots/trip_tt.log -trip_slow_cold build/plots/trip_slow_cold.log \
	    -trip_fast_hot build/plots/trip_fast_hot.log -out doc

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
