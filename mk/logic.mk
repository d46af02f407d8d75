# ============================================================================
# logic.mk    sequencer synthesis and RTL test targets
# ============================================================================

LOGIC_CELLS      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_CELL_SPICE = $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice

.PHONY: test-rtl

# ----------------------------------------------------------------------------
# Synthesis and SPICE netlist
# ----------------------------------------------------------------------------

build/lf_seq.json: rtl/lf_seq.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build
	yosys -q -l build/lf_seq.synth.log -c rtl/synth.tcl

build/lf_seq.spice: build/lf_seq.json flow/netlist2spice.tcl
	tclsh flow/netlist2spice.tcl $< lf_seq $(LOGIC_CELL_SPICE) $@

# ----------------------------------------------------------------------------
# RTL test
# ----------------------------------------------------------------------------

# vvp -N turns the $stop of a failing run into exit code 1.
test-rtl: rtl/lf_seq.sv tests/rtl/lf_seq_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o build/lf_seq_tb.vvp tests/rtl/lf_seq_tb.sv rtl/lf_seq.sv
	vvp -n -N build/lf_seq_tb.vvp
