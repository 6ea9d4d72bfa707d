# ==============================================================================
# logic.mk: controller benches, planted ramp fault and OpenROAD flow
# ==============================================================================

IVERILOG      := iverilog -g2012 -Wall -Wno-timescale
CTRL_DIR      := build/ctrl
CTRL_TABLE    ?= tests/cases/ctrl_model.tab
CTRL_SETTINGS ?= tests/cases/ctrl_model.settings
CTRL_FAULT    := build/ctrl_fault
CTRL_SOURCES  := rtl/biapa_ctrl.sv model/biapa_model.sv rtl/biapa_ctrl_tb.sv
CTRL_PARAMS    = -P biapa_ctrl_tb.TABLE=\"$(abspath $(CTRL_TABLE))\" \
                 -P biapa_ctrl_tb.SETTINGS=\"$(abspath $(CTRL_SETTINGS))\"

.PHONY: ctrl-sim ctrl-fault flow

# $(call bench_last,IMAGE,LOG,LINE): runs a compiled bench and fails unless
# its last line is exactly LINE
define bench_last
	vvp -n $(1) > $(2) 2>&1; status=$$?; cat $(2); \
	test $$status -eq 0 && test "$$(tail -n 1 $(2))" = "$(3)" \
	    || { echo "$(1): last line is not '$(3)'"; exit 1; }
endef

# Icarus takes an unknown if condition as false, so the RTL hides most
# unknowns, and both benches run again on the gates that Yosys makes of it.
ctrl-sim:
	@mkdir -p $(CTRL_DIR)
	yosys -q -p 'read_verilog -sv rtl/biapa_ctrl.sv; synth -top biapa_ctrl; write_verilog -noattr $(CTRL_DIR)/biapa_ctrl_gates.v'
	$(IVERILOG) $(CTRL_PARAMS) -o $(CTRL_DIR)/biapa_ctrl_tb.vvp $(CTRL_SOURCES)
	$(IVERILOG) -o $(CTRL_DIR)/biapa_ctrl_reset_tb.vvp rtl/biapa_ctrl.sv rtl/biapa_ctrl_reset_tb.sv
	$(IVERILOG) $(CTRL_PARAMS) -o $(CTRL_DIR)/biapa_ctrl_tb_gates.vvp \
	    $(CTRL_DIR)/biapa_ctrl_gates.v $(filter-out rtl/biapa_ctrl.sv,$(CTRL_SOURCES))
	$(IVERILOG) -o $(CTRL_DIR)/biapa_ctrl_reset_tb_gates.vvp \
	    $(CTRL_DIR)/biapa_ctrl_gates.v rtl/biapa_ctrl_reset_tb.sv
	@$(call bench_last,$(CTRL_DIR)/biapa_ctrl_tb.vvp,$(CTRL_DIR)/biapa_ctrl_tb.log,failures = 0)
	@$(call bench_last,$(CTRL_DIR)/biapa_ctrl_reset_tb.vvp,$(CTRL_DIR)/biapa_ctrl_reset_tb.log,reset_unknowns = 0)
	@$(call bench_last,$(CTRL_DIR)/biapa_ctrl_tb_gates.vvp,$(CTRL_DIR)/biapa_ctrl_tb_gates.log,failures = 0)
	@$(call bench_last,$(CTRL_DIR)/biapa_ctrl_reset_tb_gates.vvp,$(CTRL_DIR)/biapa_ctrl_reset_tb_gates.log,reset_unknowns = 0)

# The planted fault runs on a patched copy, and the bench must count at
# least one failure there.
ctrl-fault:
	rm -rf $(CTRL_FAULT)
	mkdir -p $(CTRL_FAULT)
	tar -cf - rtl model $(CTRL_TABLE) $(CTRL_SETTINGS) | tar -xf - -C $(CTRL_FAULT)
	cd $(CTRL_FAULT) && patch -p1 --no-backup-if-mismatch < $(CURDIR)/tests/faults/ramp_skips_steps.patch
	cd $(CTRL_FAULT) && $(IVERILOG) -P biapa_ctrl_tb.TABLE=\"$(CTRL_TABLE)\" \
	    -P biapa_ctrl_tb.SETTINGS=\"$(CTRL_SETTINGS)\" -o biapa_ctrl_tb.vvp $(CTRL_SOURCES)
	@cd $(CTRL_FAULT) && { vvp -n biapa_ctrl_tb.vvp > biapa_ctrl_tb.log 2>&1; cat biapa_ctrl_tb.log; \
	count=$$(sed -n '$$s/^failures = \([0-9][0-9]*\)$$/\1/p' biapa_ctrl_tb.log); \
	test -n "$$count" || { echo "ctrl-fault: no failures line"; exit 1; }; \
	test "$$count" -gt 0 || { echo "ctrl-fault: ramp_skips_steps was not caught"; exit 1; }; \
	echo "ctrl-fault: ramp_skips_steps caught with $$count failures"; }

flow:
	tclsh flow/flow.tcl
