# ============================================================================
# meas.mk    measurement library tests and raw file fixtures
# ============================================================================

MEAS_ROOT    := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
MEAS_CASES   := $(MEAS_ROOT)/tests/cases/meas
MEAS_TCLSH   ?= tclsh
MEAS_NGSPICE ?= ngspice

.PHONY: test-meas meas-cases

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

test-meas:
	cd $(MEAS_ROOT) && $(MEAS_TCLSH) tests/meas/all.tcl

# ----------------------------------------------------------------------------
# Fixtures
# ----------------------------------------------------------------------------

# The deck runs in a scratch folder and the fixtures are replaced only when
# both files were written, because ngspice exits with 0 even when a write
# fails.
meas-cases:
	@scratch=$$(mktemp -d) \
	    && cp $(MEAS_CASES)/rc_sine.cir $$scratch/ \
	    && (cd $$scratch && OMP_NUM_THREADS=1 $(MEAS_NGSPICE) -b rc_sine.cir > rc_sine.log 2>&1) \
	    && test -s $$scratch/rc_binary.raw && test -s $$scratch/rc_ascii.raw \
	    && mv $$scratch/rc_binary.raw $$scratch/rc_ascii.raw $(MEAS_CASES)/ \
	    && rm -rf $$scratch \
	    || { cat $$scratch/rc_sine.log; rm -rf $$scratch; exit 1; }
