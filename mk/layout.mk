# ==============================================================================
# layout.mk: drawn layouts and their plot
# ==============================================================================

LAYOUT_DIR   := build/layout
LAYOUT_CELLS := biapa_drv_pair biapa_pa_pair biapa_bias biapa_atten
LAYOUT_TCL   := $(filter-out layout/draw.tcl,$(sort $(wildcard layout/*.tcl)))
MAGIC        := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PYTHON_EXE   ?= python3

.PHONY: layout layout-plot

# Each script loads its top cells before drawing them, and Magic would read an
# old .mag of that name, so the folder is emptied first. The generator writes
# its device cells into the working folder. The stamp is written last, so a
# drawing that stopped half way is drawn again.
LAYOUT_STAMP := $(LAYOUT_DIR)/drawn.stamp

layout: $(LAYOUT_STAMP)

$(LAYOUT_STAMP): $(LAYOUT_TCL) layout/draw.tcl
	rm -rf $(LAYOUT_DIR)
	mkdir -p $(LAYOUT_DIR)
	@for script in $(LAYOUT_TCL); do \
	    echo "magic $$script"; \
	    log=$(LAYOUT_DIR)/$$(basename $$script .tcl).log; \
	    (cd $(LAYOUT_DIR) && $(MAGIC) ../../$$script < /dev/null) > $$log 2>&1 \
	        || { cat $$log; exit 1; }; \
	done
	@for cell in $(LAYOUT_CELLS); do \
	    test -s $(LAYOUT_DIR)/$$cell.mag || { echo "layout: no $(LAYOUT_DIR)/$$cell.mag"; exit 1; }; \
	done
	touch $@

layout-plot: layout netlists
	for cell in $(LAYOUT_CELLS); do signoff extract signoff/$$cell.toml $$cell || exit 1; done
	$(PYTHON_EXE) doc/plots/plot_layout.py

# the configurations of the drawn cells judge their layouts
signoff: layout
