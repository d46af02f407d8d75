# ============================================================================
# Makefile    build, channel bench and sign-off of lerlogfilter
# ============================================================================

CONFIG := signoff/lerlogfilter.toml

.PHONY: all netlists channel test test-signoff clean

all: netlists channel

include mk/logic.mk
include mk/meas.mk
include mk/crossings.mk

netlists: $(LOGIC_VIEWS)

# ----------------------------------------------------------------------------
# Channel bench at the typical corner
# ----------------------------------------------------------------------------

channel: netlists
	signoff sim $(CONFIG) channel --corner typical

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists test-meas test-rtl test-signoff

test-signoff: netlists
	signoff run $(CONFIG)

clean:
	rm -rf build
