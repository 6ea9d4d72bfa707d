# ==============================================================================
# records.mk: recorded runs on patched copies of the tree
# ==============================================================================

RECORD_DIR  := build/quiet_record
RECORD_RUN  := $(RECORD_DIR)/build/signoff/biapa.sim.idle/spec/idle/tt

.PHONY: quiet-record

# The copy leaves out build/ and .git, so the patch and the netlists touch
# nothing in the working tree. signoff exits non-zero on the missed row that
# the record is meant to show, so the target passes only when its log shows
# the quiet row missed.
quiet-record:
	rm -rf $(RECORD_DIR)
	mkdir -p $(RECORD_DIR)
	tar --exclude=./build --exclude=./.git -cf - . | tar -xf - -C $(RECORD_DIR)
	cd $(RECORD_DIR) && patch -p1 --no-backup-if-mismatch < tests/cases/raised_cn.patch
	$(MAKE) -C $(RECORD_DIR) netlists layout
	cd $(RECORD_DIR) && { signoff sim signoff/biapa.toml idle --corner tt; true; } \
	    | tee quiet_record.log
	cat $(RECORD_RUN)/post.log
	grep -q '^row quiet, missed' $(RECORD_DIR)/quiet_record.log
	@echo "quiet-record: quiet fails under the raised Cn"
