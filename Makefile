# ============================================================================
# Makefile    build, channel bench and sign-off of lerlogfilter
# ============================================================================

CONFIG := signoff/lerlogfilter.toml

.PHONY: all netlists layout channel test test-signoff clean

all: netlists model layout channel

include mk/flow.mk
include mk/logic.mk
include mk/meas.mk
include mk/crossings.mk
include mk/model.mk
include mk/plots.mk

netlists: $(LOGIC_VIEWS)

# ----------------------------------------------------------------------------
# Layout of the filter core
# ----------------------------------------------------------------------------

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

layout: build/lf_core.gds build/lf_core_extracted.spice

build/lf_core.gds: layout/lf_core.tcl
	@mkdir -p build
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/lf_core.tcl $@ < /dev/null > build/lf_core.magic.log 2>&1 \
	    || { tail -20 build/lf_core.magic.log >&2; exit 1; }
	@test -s $@

# The schematic runs every npn13G2 with selft=0, because each dissipates
# about a nanowatt, and Magic's netlist leaves the kit's default of 1. With
# self-heating on, the noise deck's operating point at 70 C ended in NaN.
build/lf_core_extracted.spice: build/lf_core.gds
	rm -f $@ build/extracted/lf_core.spice
	signoff extract -D extracted= --out build/signoff/lf_core_extract signoff/lf_core.toml lf_core > build/lf_core.extract.log 2>&1 \
	    || { tail -20 build/lf_core.extract.log >&2; exit 1; }
	sed 's/ npn13g2 \(.*\)$$/ npn13g2 \1 selft=0/' build/extracted/lf_core.spice > $@
	@grep -q 'selft=0' $@

# ----------------------------------------------------------------------------
# Channel bench at the typical corner
# ----------------------------------------------------------------------------

channel: netlists model
	signoff sim $(CONFIG) channel --corner typical

# ----------------------------------------------------------------------------
# Tests and sign-off
# ----------------------------------------------------------------------------

test: netlists model layout test-meas test-rtl test-signoff

test-signoff: netlists model layout
	signoff run signoff/lf_core.toml
	signoff run $(CONFIG)

clean:
	rm -rf build
