# pewter-eye build

# Four simulations at a time: on an 8-core machine a typical lane point took
# 455 CPU s with five simulations running and 690 to 710 CPU s with nine, so
# more jobs at once cost CPU minutes and saved little time
JOBS ?= 4
export PDK := ihp-sg13g2

# Give the tools a home inside build/ when HOME is empty or not writable, so
# that xschem, pip and the rest write nothing outside the clone
ifeq ($(shell test -n "$$HOME" && test -d "$$HOME" && test -w "$$HOME" && echo yes),yes)
TOOL_HOME := $(HOME)
else
TOOL_HOME := $(CURDIR)/build/home
endif
export HOME := $(TOOL_HOME)
CELLS := tia ctle taps slicer gray_decoder demux clock_buffer bias well_bias
XSCHEM_FLAGS := -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all cells layout test unit model demux logic flow signoff lane lane_ready lane_scan plots venv clean
all: cells layout

cells: $(CELLS:%=build/%.spice)

# Netlist a leaf cell and refuse an empty or cut-off result
build/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build $(TOOL_HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut off"; rm -f $@; exit 1; }

# Run the project's own tests, then sign off every configuration
test: cells venv unit model demux logic signoff

unit:
	tclsh tests/all.tcl

# The model's own Python environment, marked ready once every package is in
VENV := .venv
MODEL_PACKAGES := numpy scipy scikit-rf pytest
venv: $(VENV)/ready
$(VENV)/ready:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q $(MODEL_PACKAGES)
	$(VENV)/bin/python3 -c 'import numpy, scipy, skrf, pytest'
	@touch $@

# Test the statistical eye model in the project's own Python environment
model: venv
	.venv/bin/python -m pytest -q tests/model

# Run the three corners side by side, one thread each
demux: cells
	@set -e; pids=""; for corner in tt ss ff; do \
	    tclsh tests/demux_order.tcl $$corner & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "demux bit-order test failed"; exit 1; fi

signoff: cells layout logic venv
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config -j $(JOBS); \
	done

# Receive logic: testbench, reset test and synthesis check
LOGIC_RTL := $(addprefix logic/,rx_reset_sync.sv rx_word_pack.sv rx_prbs7_generator.sv \
    rx_prbs7_checker.sv rx_margin_scan.sv rx_trainer.sv rx_registers.sv rx_logic.sv)
LOGIC_BENCH := logic/bench/frontend_model.sv logic/bench/logic_bench.sv
# Loops are left rolled: unrolling the model's loops doubles the C++ and its compile time
VERILATOR_FLAGS := --binary --timing --timescale 1ns/1ps -O2 --unroll-count 1 -CFLAGS -O2 \
    -Wno-fatal -Wno-lint -Wno-style

logic: build/logic/logic_bench build/logic/reset_test.vvp build/logic/model_agreement.vvp build/logic/synth.ok

build/logic/lint.ok: $(LOGIC_RTL)
	@mkdir -p build/logic
	verilator --lint-only -Wall -Wno-UNUSEDSIGNAL --top-module rx_logic $(LOGIC_RTL)
	@touch $@

build/logic/logic_bench: $(LOGIC_RTL) $(LOGIC_BENCH) build/logic/lint.ok
	verilator $(VERILATOR_FLAGS) --top-module logic_bench -Mdir build/logic/verilator -o ../logic_bench \
	    $(LOGIC_RTL) $(LOGIC_BENCH)

build/logic/reset_test.vvp: $(LOGIC_RTL) logic/bench/reset_test.sv
	@mkdir -p build/logic
	iverilog -g2012 -s reset_test -o $@ $(LOGIC_RTL) logic/bench/reset_test.sv 2>&1 | { grep -v '^.*: sorry: constant selects' || true; }
	@test -s $@ || { echo "Icarus compile of the reset test failed"; exit 1; }

build/logic/model_agreement.vvp: logic/bench/frontend_model.sv logic/bench/model_agreement.sv
	@mkdir -p build/logic
	iverilog -g2012 -s model_agreement -o $@ logic/bench/frontend_model.sv logic/bench/model_agreement.sv

# Synthesise with yosys and refuse latches
build/logic/synth.ok: $(LOGIC_RTL) logic/synth_check.ys
	@mkdir -p build/logic
	@rm -f $@
	yosys -q -l build/logic/synth.log -s logic/synth_check.ys
	@touch $@

# Receive logic through the stock OpenROAD flow, as the flow bench runs it
flow:
	tclsh flow/flow.tcl

# Check everything the lane bench calls before its first deck starts
lane_ready: cells layout logic venv
	$(VENV)/bin/python3 -c 'import numpy, scipy, skrf'
	@test -x build/logic/logic_bench || { echo "no logic bench build in build/logic"; exit 1; }
	@for cell in tia taps; do test -s build/merged/$$cell.spice || { echo "no merged extraction of $$cell"; exit 1; }; done

# Run the typical transistor lane alone, victim at 100 uA and 2 GBd, and
# show the bench's progress from its log while it runs
# signoff sim exits non-zero when any row misses at this point, so the
# target succeeds when the lane itself decodes: 0 errors in at least 254 bits
# by the bench's own figures, which a crashed bench never prints. The
# temperature and supply are given too, or the slow and cold rows would add
# a second point at tt, -10 C and 1.14 V.
LANE_RUN := build/signoff/lane.sim.lane
LANE_LOG := $(LANE_RUN)/spec/lane/tt_baud_2000000000.0_oma_0.0001_temp_27.0_vdd_1.2/command.log
lane: lane_ready
	@rm -rf $(LANE_RUN)
	@echo "lane bench progress, kept in $(LANE_LOG):"
	@signoff sim signoff/lane.toml lane --corner tt --at oma=1e-4 --at baud=2e9 --at temp=27 --at vdd=1.2 & run=$$!; \
	    tail -F -n +1 --pid=$$run $(LANE_LOG) 2>/dev/null & \
	    wait $$run; status=$$?; \
	    errors=$$(sed -n 's/^bit_errors = //p' $(LANE_LOG) 2>/dev/null | tail -1); \
	    bits=$$(sed -n 's/^bits_compared = //p' $(LANE_LOG) 2>/dev/null | tail -1); \
	    if [ "$$errors" = 0 ] && [ -n "$$bits" ] && [ "$${bits%%.*}" -ge 254 ]; then \
	        echo "make lane: the lane decoded $$bits bits with 0 errors at tt"; \
	        if [ $$status -ne 0 ]; then echo "make lane: rows missed at this point are named above; signoff/pending lists the rows still open"; fi; \
	        exit 0; \
	    fi; \
	    echo "make lane: the lane did not decode (bit errors '$$errors' in '$$bits' bits)"; exit 1

# Write the datasheet's plots from one model bench point, given as RUN
plots: venv build/logic/logic_bench
	@test -n "$(RUN)" && test -s "$(RUN)/frontend.params" || \
	    { echo "give RUN=a model bench point's folder, e.g. build/signoff/lane/spec/model/tt_oma_0.0001"; exit 1; }
	$(VENV)/bin/python3 -c 'import matplotlib' 2>/dev/null || $(VENV)/bin/pip install -q matplotlib
	@mkdir -p build/plots
	build/logic/logic_bench +params=$(RUN)/frontend.params +out=build/plots/trained.txt +trace=build/plots/trace.txt
	PYTHONPATH=model $(VENV)/bin/python3 doc/plots/make_plots.py $(RUN) build/plots/trace.txt doc/plots --map $(RUN)/command.log

# Walk one bottom slicer's trim on the typical transistor lane, outside CI
lane_scan: lane_ready
	signoff sim benches/lane_scan.toml scan --corner tt --at oma=1e-4 --at baud=2e9 --out build/runs/lane_scan

# The demux instantiates its flops
build/demux.spice: cells/demux_flop.sch cells/demux_shift_flop.sch

clean:
	rm -rf build

# Layout: Magic draws each drawn cell from its own script in the kit's setup
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3
.PHONY: layout
layout: build/gds/tia.gds build/tia_drawn.spice build/gds/taps.gds build/lef/taps.lef \
    build/merged/tia.spice build/merged/taps.spice

# The drawn TIA carries its own wiring, so its schematic drops the ideal
# wire-load estimates that the schematic netlist holds
build/tia_drawn.spice: build/tia.spice
	awk '!/^C/' $< > $@

# Magic exits 0 on a script error, so insist on a fresh GDS and LEF
build/gds/tia.gds: layout/tia.tcl
	@mkdir -p build/gds
	@rm -f $@ build/gds/tia.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia.tcl > build/gds/tia.log 2>&1 < /dev/null
	@grep 'Magic DRC errors' build/gds/tia.log
	@test -s $@ && test -s build/gds/tia.lef || { tail -20 build/gds/tia.log; echo "tia layout not written"; exit 1; }

# The taps' poly resistors get the EXTBlock that Magic leaves out
build/gds/taps.gds: layout/taps.tcl layout/mark_resistors.py
	@mkdir -p build/gds build/lef
	@rm -f $@ build/lef/taps.lef
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/taps.tcl < /dev/null > build/gds/taps.log 2>&1
	@test -s $@ || { echo "Magic wrote no $@, see build/gds/taps.log"; exit 1; }
	$(PYTHON_EXE) layout/mark_resistors.py $@

# The same Magic run writes the LEF abstract
build/lef/taps.lef: build/gds/taps.gds
	@test -s $@ || { echo "Magic wrote no $@, see build/gds/taps.log"; exit 1; }

# Merged extraction for the lane: parallel fingers become one device with a multiplier
build/merged/tia.spice: build/gds/tia.gds build/tia_drawn.spice layout/extract.tcl
build/merged/taps.spice: build/gds/taps.gds build/taps.spice layout/extract.tcl
build/merged/%.spice:
	@mkdir -p build/merged
	@rm -f $@
	CELL=$* GDS=build/gds/$*.gds SCHEMATIC=$(word 2,$^) NETLIST=$@ \
	    magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/merged/$*.log 2>&1
	@grep '^extract: ' build/merged/$*.log
	@test -s $@ || { echo "no merged extraction of $*, see build/merged/$*.log"; exit 1; }
