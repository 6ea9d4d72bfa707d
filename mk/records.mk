# ==============================================================================
# records.mk: recorded runs on patched copies of the tree
# ==============================================================================

# A copy of the tree without build/ and .git, so that a patch and the
# netlists touch nothing in the working tree: $(call patched_copy,DIR,PATCH)
define patched_copy
	rm -rf $(1)
	mkdir -p $(1)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(1)
	cd $(1) && patch -p1 --no-backup-if-mismatch < $(2)
	$(MAKE) -C $(1) netlists layout
endef

RECORD_DIR  := build/quiet_record
RECORD_RUN  := $(RECORD_DIR)/build/signoff/biapa.sim.idle/spec/idle/tt

.PHONY: quiet-record

# signoff exits non-zero on the missed row that the record is meant to
# show, so only a run without figures fails the target, and signoff's own
# table gives the verdict.
quiet-record:
	$(call patched_copy,$(RECORD_DIR),tests/cases/raised_cn.patch)
	cd $(RECORD_DIR) && { signoff sim signoff/biapa.toml idle --corner tt; true; } \
	    | tee quiet_record.log
	cat $(RECORD_RUN)/post.log
	cat $(RECORD_RUN)/../../table.md
	! grep -E 'not measured|^SIGNOFF ERROR' $(RECORD_DIR)/quiet_record.log

# ------------------------------------------------------------------------------
# Band edges
# ------------------------------------------------------------------------------

BAND_DIR     := build/band_record
BAND_CORNERS := tt,ss_hot,ff_cold
BAND_FREQS   := 2.4e9,2.4835e9

.PHONY: band-record

# A missed row is part of the record, so only a run without figures fails
# the target.
band-record: netlists layout
	{ signoff sim -j 2 --out $(BAND_DIR) signoff/biapa.toml pcomp \
	    --corner $(BAND_CORNERS) --at freq=$(BAND_FREQS); true; } | tee $(BAND_DIR).log
	grep -H fundamental $(BAND_DIR)/spec/pcomp/*/post.log
	cat $(BAND_DIR)/spec/table.md
	grep -E '^(ocp1db|pae),' $(BAND_DIR)/spec/values.csv
	! grep -E 'not measured|^SIGNOFF ERROR' $(BAND_DIR).log

# ------------------------------------------------------------------------------
# Balun coupling
# ------------------------------------------------------------------------------

COUPLING_DIR := build/coupling_record
COUPLING_RUN := $(COUPLING_DIR)/build/signoff/biapa.sim.sp/spec
COUPLING_K   := -0.02,-0.01,-0.005,0,0.005,0.01,0.02

.PHONY: coupling-record

# The patch couples T3's secondary to T1's primary in a copy of the sp bench,
# with the coupling as the deck parameter kpar, so the product stays as it is.
coupling-record:
	$(call patched_copy,$(COUPLING_DIR),tests/cases/coupled_baluns.patch)
	cd $(COUPLING_DIR) && { signoff sim -j 2 signoff/biapa.toml sp --corner ff_cold \
	    --at kpar=$(COUPLING_K); true; } | tee coupling_record.log
	cat $(COUPLING_RUN)/table.md
	! grep -E 'not measured|^SIGNOFF ERROR' $(COUPLING_DIR)/coupling_record.log

# ------------------------------------------------------------------------------
# Touchstone
# ------------------------------------------------------------------------------

TOUCHSTONE_DIR     := build/touchstone
TOUCHSTONE_CORNERS := tt ss_cold ss_hot ff_cold ff_hot

.PHONY: touchstone

# The mismatch samples of the s12 row are left out, because the files hold
# the nominal sweep of each corner.
touchstone: netlists layout
	rm -rf $(TOUCHSTONE_DIR)
	mkdir -p $(TOUCHSTONE_DIR)
	commit=$$(git describe --always --dirty) || exit 1; \
	for corner in $(TOUCHSTONE_CORNERS); do \
	    command="signoff sim signoff/biapa.toml sp --corner $$corner --samples 0"; \
	    $$command --out $(TOUCHSTONE_DIR)/$$corner -j 2 || exit 1; \
	    tclsh tcl/touchstone.tcl $(TOUCHSTONE_DIR)/$$corner/spec/sp/$$corner/sp_sweep.txt \
	        $(TOUCHSTONE_DIR)/biapa_$$corner.s2p $$corner $$commit "$$command" || exit 1; \
	done

# ------------------------------------------------------------------------------
# Two tones
# ------------------------------------------------------------------------------

TWOTONE_DIR     := build/twotone_record
TWOTONE_CORNERS := tt ff_cold

.PHONY: twotone-record

# The model bench gives the model's OIP3 and its tone level, 10 dB below the
# model's input compression point, and the transistors are then driven with
# two tones at that same level, one corner after the other.
twotone-record: netlists layout
	rm -rf $(TWOTONE_DIR)
	for corner in $(TWOTONE_CORNERS); do \
	    signoff sim -j 1 --out $(TWOTONE_DIR)/model_$$corner signoff/biapa.toml model \
	        --corner $$corner || exit 1; \
	    log=$(TWOTONE_DIR)/model_$$corner/spec/model/$$corner/command.log; \
	    tone=$$(sed -n 's/^tone_dbm = //p' $$log); \
	    test -n "$$tone" || { echo "twotone-record: the model run at $$corner gave no tone level"; exit 1; }; \
	    amplitude=$$(echo "puts [expr {sqrt(8*50*1e-3*10**($$tone/10.0))}]" | tclsh); \
	    signoff sim -j 1 --out $(TWOTONE_DIR)/transistor_$$corner records/biapa_twotone.toml \
	        twotone --corner $$corner --at tone_amp=$$amplitude || exit 1; \
	done
	for corner in $(TWOTONE_CORNERS); do \
	    echo "== $$corner"; \
	    grep -E '^(tone_dbm|oip3_dbm|oip3_margin_db|im3_dbc|ocp1db_dbm|icp1db_dbm|transistor_ocp1db_dbm|transistor_icp1db_dbm) ' \
	        $(TWOTONE_DIR)/model_$$corner/spec/model/$$corner/command.log; \
	    cat $(TWOTONE_DIR)/transistor_$$corner/spec/twotone/*/post.log; \
	done

# ------------------------------------------------------------------------------
# Attenuator alone
# ------------------------------------------------------------------------------

ATTEN_DIR     := build/atten_record
ATTEN_CORNERS := tt,ss_cold,ss_hot,ff_cold,ff_hot,ss_lowcap,ff_highcap

.PHONY: atten-record

atten-record: netlists
	signoff sim -j 2 --out $(ATTEN_DIR) records/biapa_atten.toml atten \
	    --corner $(ATTEN_CORNERS) | tee $(ATTEN_DIR).log
	cat $(ATTEN_DIR)/spec/table.md

# ------------------------------------------------------------------------------
# Load mismatch
# ------------------------------------------------------------------------------

RUGGED_DIR     := build/rugged_record
RUGGED_CORNERS := tt,ff_cold

.PHONY: ruggedness-record

# The rows are stretch rows and a miss is part of the record, so only a run
# without figures fails the target.
ruggedness-record: netlists layout
	rm -rf $(RUGGED_DIR)
	{ signoff sim -j 2 --out $(RUGGED_DIR) records/biapa_rugged.toml rugged \
	    --corner $(RUGGED_CORNERS); true; } | tee $(RUGGED_DIR).log
	for log in $(RUGGED_DIR)/spec/rugged/*/post.log; do \
	    echo "== $$log"; grep -v ' = ' $$log; \
	done
	cat $(RUGGED_DIR)/spec/table.md
	! grep -E 'not measured|^SIGNOFF ERROR' $(RUGGED_DIR).log

# ------------------------------------------------------------------------------
# Harmonics over mismatch
# ------------------------------------------------------------------------------

HARMONICS_DIR     := build/harmonics_record
HARMONICS_SAMPLES := 10

.PHONY: harmonics-record

# pcomp at tt over fixed-seed mismatch samples, for the spread of the second
# harmonic. A missed stretch row is part of the record, so only a run without
# figures fails the target.
harmonics-record: netlists layout
	rm -rf $(HARMONICS_DIR)
	{ signoff sim -j 2 --out $(HARMONICS_DIR) signoff/biapa.toml pcomp \
	    --corner tt --samples $(HARMONICS_SAMPLES); true; } | tee $(HARMONICS_DIR).log
	cat $(HARMONICS_DIR)/spec/table.md
	grep -E '^(hd2|hd3|ocp1db),' $(HARMONICS_DIR)/spec/values.csv
	! grep -E 'not measured|^SIGNOFF ERROR' $(HARMONICS_DIR).log
