# pewter-eye build

JOBS ?= 8
export PDK := ihp-sg13g2
CELLS := tia ctle taps slicer gray_decoder demux clock_buffer bias
XSCHEM_FLAGS := -n -s -q -x --rcfile cells/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'

.PHONY: all cells test unit demux signoff lane clean
all: cells

cells: $(CELLS:%=build/%.spice)

# Netlist a leaf cell and refuse an empty or cut-off result
build/%.spice: cells/%.sch $(wildcard cells/*.sym) cells/xschemrc
	@mkdir -p build $(HOME)/.xschem
	xschem $(XSCHEM_FLAGS) -o build -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt $*"; rm -f $@; exit 1; }
	@grep -q '^\.ends' $@ || { echo "netlist of $* is cut off"; rm -f $@; exit 1; }

# Run the project's own tests, then sign off every configuration
test: cells unit demux signoff

unit:
	tclsh tests/all.tcl

# Run the three corners side by side, one thread each
demux: cells
	@set -e; pids=""; for corner in tt ss ff; do \
	    tclsh tests/demux_order.tcl $$corner & pids="$$pids $$!"; \
	done; status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	if [ $$status -ne 0 ]; then echo "demux bit-order test failed"; exit 1; fi

signoff: cells
	@echo "open items in signoff/pending:"
	@cat signoff/pending
	@set -e; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    echo "signoff run $$config"; \
	    signoff run $$config -j $(JOBS); \
	done

# Run the typical transistor lane alone
lane: cells
	signoff sim signoff/lane.toml lane --corner tt

# The demux instantiates its flops
build/demux.spice: cells/demux_flop.sch cells/demux_shift_flop.sch

clean:
	rm -rf build
