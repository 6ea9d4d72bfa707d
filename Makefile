# ==============================================================================
# Makefile: netlists, tests and sign-off of biapa
# ==============================================================================

CELLS           := biapa_drv_pair biapa_pa_pair biapa_bias biapa_atten
XSCHEMRC        := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
NETLISTS        := $(CELLS:%=build/xschem/%.spice)
CONFIGS         := $(wildcard signoff/*.toml)
TOPS            := $(filter-out %.limits.toml,$(CONFIGS))
RESULTS_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

# Printed with every quoted table
NETLIST_NOTE    := Every transistor block (both pairs, the bias generator and \
    the attenuator) and the buffer cells of the kit in the enable and ramp \
    benches were simulated as extracted from their layouts (capacitance \
    only), and the passives of the top level (transformers, matching, \
    centre-tap and supply decoupling) from SPICE.

.PHONY: all netlists cosim test check signoff run results plots clean

all: netlists cosim

netlists: $(NETLISTS)

# xschem writes the top schematic as a real .subckt only with top_is_subckt,
# and a second --tcl option replaces the first one
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set top_is_subckt 1; set undo_type memory' -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# the controller as the ramp bench's d_cosim runs it
cosim: build/sim/ramp_cosim.vvp

build/sim/ramp_cosim.vvp: benches/ramp_cosim.sv rtl/biapa_ctrl.sv
	@mkdir -p build/sim
	iverilog -g2012 -Wall -Wno-timescale -o $@ $^

test:
	tclsh tests/all.tcl

# The configurations run side by side, each with its log printed whole when
# it ends, because the chain's faults leave cores free that the drawn cells'
# runs can use. Every run is waited for, and any failure fails the target.
SIGNOFF_RUNS := $(TOPS:signoff/%.toml=signoff-run-%)

# $(call logged,COMMAND,LOG): runs COMMAND with its output in LOG, then
# prints LOG whole under the command line and fails as COMMAND did
define logged
mkdir -p $(dir $(2)); status=0; $(1) > $(2) 2>&1 || status=$$?; \
    echo "== $(1)"; cat $(2); exit $$status
endef

.PHONY: $(SIGNOFF_RUNS)

signoff: netlists cosim layout
	@$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)

# signoff gives each [[fault]] an equal share of its jobs and reruns the
# fault's row corner after corner within that share, so the jobs are set to
# six a core. Nine faults then rerun their five corners side by side, and no
# run slows past six times its own length.
SIGNOFF_JOBS := $(shell echo $$((6 * $$(nproc))))

$(SIGNOFF_RUNS): signoff-run-%:
	@$(call logged,signoff run -j $(SIGNOFF_JOBS) signoff/$*.toml,build/signoff-$*.log)

check: test netlists cosim layout
	@$(MAKE) --no-print-directory -k -j $(words $(SIGNOFF_RUNS)) $(SIGNOFF_RUNS)
	@echo "== signoff/pending"; cat signoff/pending

run: netlists layout
	signoff sim signoff/biapa.toml pcomp --corner tt
	@sed -n '/^level /,/^level0_/p' build/signoff/biapa.sim.pcomp/spec/pcomp/tt/post.log | sed '$$d'

# datasheet table of the last signoff run of biapa.toml
results:
	@tclsh tcl/quote_table.tcl markdown "$(RESULTS_CORNERS)" '$(NETLIST_NOTE)' build/signoff/biapa/spec

# datasheet curves from the last signoff run, outside CI (needs matplotlib)
plots:
	python3 doc/plots/plot_curves.py "commit $$(git rev-parse --short HEAD)"
	python3 doc/plots/plot_ramp.py "commit $$(git rev-parse --short HEAD)"

clean:
	rm -rf build

include mk/records.mk
include mk/crossings.mk
include mk/layout.mk
include mk/logic.mk
