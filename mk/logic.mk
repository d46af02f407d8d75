# ============================================================================
# logic.mk    sequencer synthesis, simulation views and RTL test
# ============================================================================

LOGIC_CELLS      = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_CELL_SPICE = $(LOGIC_CELLS)/spice/sg13g2_stdcell.spice
LOGIC_CELL_V     = $(LOGIC_CELLS)/verilog/sg13g2_stdcell.v $(LOGIC_CELLS)/verilog/sg13g2_udp.v
LOGIC_READY      = bias_en=1 boost=0 pre=0 iso=0 ready=1
LOGIC_VIEWS      = build/lf_seq_cells.spice build/lf_seq_cosim.spice build/lf_seq_cosim.vvp \
                   build/lf_seq_ready.spice

.PHONY: test-rtl logic-bench

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

build/lf_seq.json build/lf_seq.v &: rtl/lf_seq.sv rtl/synth.tcl
	@test -n "$(PDK_ROOT)" || { echo "logic.mk: PDK_ROOT is not set" >&2; exit 1; }
	@mkdir -p build
	yosys -q -l build/lf_seq.synth.log -c rtl/synth.tcl

# ----------------------------------------------------------------------------
# Simulation views of lf_seq
# ----------------------------------------------------------------------------

# The cells view is the routed netlist (mk/flow.mk), so the transistor
# benches see the flow's buffers, clock tree and hold cells. The cosim and
# ready views stay on the synthesised netlist.
build/lf_seq_routed.json: $(FLOW_FINAL) build/lf_seq.v flow/routed2json.tcl
	yosys -q -l build/lf_seq_routed.log -c flow/routed2json.tcl

build/lf_seq_cells.spice: build/lf_seq_routed.json flow/netlist2spice.tcl
	tclsh flow/netlist2spice.tcl $< lf_seq $(LOGIC_CELL_SPICE) $@ vdd_s vss

# signoff copies the image named under $$ROOT into each run folder.
build/lf_seq_cosim.spice build/lf_seq_cosim.v &: build/lf_seq.json flow/netlist2cosim.tcl
	tclsh flow/netlist2cosim.tcl $< lf_seq '$$ROOT/build/lf_seq_cosim.vvp' \
	    build/lf_seq_cosim.spice build/lf_seq_cosim.v vdd_s vss

# Icarus cannot model the kit cells' conditional edge paths and says so once
# a path, so those lines are dropped and everything else is shown.
build/lf_seq_cosim.vvp: build/lf_seq_cosim.v build/lf_seq.v
	iverilog -g2012 -s lf_seq_cosim -o $@ build/lf_seq_cosim.v build/lf_seq.v \
	    $(LOGIC_CELL_V) 2> build/lf_seq_cosim.iverilog.log \
	    || { cat build/lf_seq_cosim.iverilog.log >&2; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path is not supported' \
	    build/lf_seq_cosim.iverilog.log >&2 || true

build/lf_seq_ready.spice: build/lf_seq.json flow/netlist2ties.tcl
	tclsh flow/netlist2ties.tcl $< lf_seq $(LOGIC_CELL_SPICE) $@ '$(LOGIC_READY)' vdd_s vss

# ----------------------------------------------------------------------------
# Logic bench inputs
# ----------------------------------------------------------------------------

logic-bench: build/lf_seq_probe.vvp build/lf_seq_reset_rtl.vvp build/lf_seq_reset_cells.vvp \
             build/lf_filter.osdi

build/lf_seq_probe.vvp: tests/rtl/lf_seq_probe.sv rtl/lf_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s lf_seq_probe -o $@ $^

build/lf_seq_reset_rtl.vvp: tests/rtl/lf_seq_reset_tb.sv rtl/lf_seq.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -s lf_seq_reset_tb -o $@ $^

build/lf_seq_reset_cells.vvp: tests/rtl/lf_seq_reset_tb.sv build/lf_seq.v
	iverilog -g2012 -s lf_seq_reset_tb -o $@ $^ $(LOGIC_CELL_V) 2> build/lf_seq_reset_cells.iverilog.log \
	    || { cat build/lf_seq_reset_cells.iverilog.log >&2; exit 1; }
	@grep -v 'sorry: ifnone with an edge-sensitive path is not supported' \
	    build/lf_seq_reset_cells.iverilog.log >&2 || true

# ----------------------------------------------------------------------------
# RTL test
# ----------------------------------------------------------------------------

# vvp -N turns the $stop of a failing run into exit code 1.
test-rtl: rtl/lf_seq.sv tests/rtl/lf_seq_tb.sv
	@mkdir -p build
	iverilog -g2012 -Wall -Wno-timescale -o build/lf_seq_tb.vvp tests/rtl/lf_seq_tb.sv rtl/lf_seq.sv
	vvp -n -N build/lf_seq_tb.vvp
