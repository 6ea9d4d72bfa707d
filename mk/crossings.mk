# ==============================================================================
# crossings.mk: every bench at the crossings, quoted into the datasheet
# ==============================================================================

CROSSINGS_CONFIG  := crossings/biapa_crossings.toml
CROSSINGS         := ss_cold ff_hot_lowvdd ss_lowcap ff_highcap
CROSSINGS_DIR     := build/crossings

# signoff sim takes its benches by name, so every bench of the configuration
# is listed here
CROSSINGS_BENCHES := sp pcomp neut idle model off enable steps ramp

.PHONY: crossings

# Outside CI, several minutes. Each corner is one run, so signoff gives a
# status for each row at each crossing. The document is written from
# whatever ran, and the target then fails if a run did.
crossings: netlists cosim layout
	@mkdir -p $(CROSSINGS_DIR)
	@set --; status=0; commit=$$(git describe --always --dirty) || exit 1; \
	for corner in $(CROSSINGS); do \
	    out=$(CROSSINGS_DIR)/$$corner; \
	    command="signoff sim $(CROSSINGS_CONFIG) $(CROSSINGS_BENCHES) --corner $$corner --out $$out -j 2"; \
	    echo "== $$command"; \
	    $$command > $$out.log 2>&1; exit=$$?; \
	    cat $$out.log; \
	    test $$exit -eq 0 || status=1; \
	    set -- "$$@" $$out/spec "$$command" $$exit; \
	done; \
	tclsh tcl/quote_table.tcl rst "$(CROSSINGS)" '$(NETLIST_NOTE)' crossings/intro.rst \
	    "$$commit" "make crossings" doc/crossings.rst "$$@" || exit 1; \
	exit $$status
