# ============================================================================
# Makefile    build, channel bench and sign-off of lerlogfilter
# ============================================================================

CONFIG := signoff/lerlogfilter.toml

.PHONY: all netlists layout channel test test-signoff clean

all: netlists layout channel

include mk/logic.mk
include mk/meas.mk

netlists: $(LOGIC_VIEWS)

# ----------------------------------------------------------------------------
# Layout of the filter core
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/lf_core.gds

build/lf_core.gds: layout/lf_core.tcl
	@mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lf_core.tcl $@ < /dev/null > build/lf_core.magic.log 2>&1 \
	    || { tail -20 build/lf_core.magic.log >&2; exit 1; }
	@test -s $@

# ----------------------------------------------------------------------------
# Channel bench at the typical corner
# ----------------------------------------------------------------------------

channel: netlists
	signoff sim $(CONFIG) channel --corner typical

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists layout test-meas test-rtl test-signoff

test-signoff: netlists layout
	signoff run signoff/lf_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
