# ============================================================================
# flow.mk    place and route of lf_seq with the stock ORFS flow
# ============================================================================

FLOW_DESIGN  = $(CURDIR)/flow/lf_seq
FLOW_WORK    = $(CURDIR)/build/orfs
FLOW_RESULTS = $(FLOW_WORK)/results/ihp-sg13g2/lf_seq/base
FLOW_CORES  ?= $(shell nproc)
FLOW_FINAL   = $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.v
FLOW_MAKE    = OMP_WAIT_POLICY=passive $(MAKE) --no-print-directory -C $(FLOW_HOME) \
               DESIGN_CONFIG=$(FLOW_DESIGN)/config.mk WORK_HOME=$(FLOW_WORK) \
               LF_NETLIST=$(CURDIR)/build/lf_seq.v NUM_CORES=$(FLOW_CORES)

.PHONY: flow

flow: $(FLOW_FINAL)

# ORFS does not track its own configuration, so every run starts from an
# empty run folder. Its log stays in build/orfs/flow.log. The placer's
# OpenMP threads wait passively, because on a busy machine their spinning
# cost a hundred CPU seconds on this small block.
$(FLOW_FINAL) &: build/lf_seq.v $(wildcard $(FLOW_DESIGN)/*)
	@test -n "$(FLOW_HOME)" || { echo "flow.mk: FLOW_HOME is not set" >&2; exit 1; }
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	$(FLOW_MAKE) finish > $(FLOW_WORK)/flow.log 2>&1 \
	    || { tail -30 $(FLOW_WORK)/flow.log >&2; exit 1; }
	@touch $(FLOW_FINAL)
