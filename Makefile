CONFIGS := $(sort $(wildcard signoff/*.toml))
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
BENCHES := trip delay power crossing wake
CORNER ?= tt
SIM = signoff sim signoff/prazo.toml
RUNS = build/signoff/prazo.sim

.PHONY: all cosim test test-scripts test-rtl lint benches plots signoff check pending clean

all: cosim

# SEQUENCER FOR D_COSIM
build/cosim/sequencer_cosim.vvp: rtl/sequencer.sv tb/sequencer_cosim.sv
	mkdir -p build/cosim
	iverilog -g2012 -Wall -s sequencer_cosim -o $@ rtl/sequencer.sv tb/sequencer_cosim.sv

cosim: build/cosim/sequencer_cosim.vvp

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
benches: cosim
	for bench in $(BENCHES); do $(SIM) $$bench --corner $(CORNER) --samples 0 || exit 1; done

# DATASHEET PLOTS
# Runs the benches that the plots show, one after another, and keeps what each wrote.
plots: cosim
	mkdir -p build/plots
	$(SIM) crossing --corner tt --samples 0
	cp $(RUNS).crossing/spec/crossing/tt/crossing.txt build/plots/crossing_tt.txt
	$(SIM) wake --corner slow_cold --samples 0
	cp $(RUNS).wake/spec/wake/slow_cold/wake.txt build/plots/wake_slow_cold.txt
	for corner in tt slow_cold fast_hot; do \
	    $(SIM) trip --corner $$corner --samples 0 || exit 1; \
	    cp $(RUNS).trip/spec/trip/$$corner/post.log build/plots/trip_$$corner.log; \
	done
	tclsh scripts/plots.tcl -crossing build/plots/crossing_tt.txt -wake build/plots/wake_slow_cold.txt \
	    -trip_tt build/plots/trip_tt.log -trip_slow_cold build/plots/trip_slow_cold.log \
	    -trip_fast_hot build/plots/trip_fast_hot.log -out doc

# SIGN-OFF
signoff: cosim
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

# The pending list is printed after the verdicts, whether or not a configuration failed.
check: test
	status=0; $(MAKE) --no-print-directory signoff || status=1; \
	echo; $(MAKE) --no-print-directory pending; exit $$status

clean:
	rm -rf build
