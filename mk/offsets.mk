OFFSET_CORNERS := ss_cold ff_hot
OFFSET_BENCHES := offset_p offset_n
OFFSET_RUNDIR  := build/offsets
OFFSET_JOBS    ?= 2

.PHONY: offsets-corners

# OFFSETS AT THE CORNERS
# Outside CI: 30 fixed-seed samples of both slice types at ss_cold and ff_hot, OFFSET_JOBS samples
# at a time. Each run goes to its own folder, and the summary lines are collected in one file.
offsets-corners: netlists
	@mkdir -p $(OFFSET_RUNDIR)
	@rm -f $(OFFSET_RUNDIR)/summary.txt
	for corner in $(OFFSET_CORNERS); do \
	    for bench in $(OFFSET_BENCHES); do \
	        signoff sim $(CONFIG) $$bench --corner $$corner --samples 30 -j $(OFFSET_JOBS) \
	            --out $(OFFSET_RUNDIR)/$$bench-$$corner > $(OFFSET_RUNDIR)/$$bench-$$corner.log 2>&1 \
	            || { echo "$$bench at $$corner failed, see $(OFFSET_RUNDIR)/$$bench-$$corner.log"; exit 1; }; \
	        grep "mismatch:" $(OFFSET_RUNDIR)/$$bench-$$corner.log | tee -a $(OFFSET_RUNDIR)/summary.txt; \
	    done; \
	done
