# Clock tree synthesis crashed on the gated clock

## Symptom

The first run of the stock ORFS flow on lf_seq stopped in clock tree synthesis with signal 11, inside the fanout check that opens TritonCTS (`sta::Sta::checkFanoutPreamble`). Floorplan and placement had passed.

## Cause

The constraints then defined clk_seq as a combinational generated clock on the output of the inverter that drives it (nand2, or2 and inverter make up the clock gate). Before the tree is built, the stock CTS step runs `repair_clock_inverters`, which gives each register its own copy of that inverter and leaves the original without loads. Run by hand on the placed design, clock tree synthesis went through without `repair_clock_inverters` and crashed with it, so the clock defined on the cloned inverter's pin is what breaks it.

## Fix

clk_seq has no clock of its own. clk is timed through the gate cells to every register, and the idle register, which feeds the or2 gate that clocks it, is cut from the gate by a named `set_disable_timing` (flow/lf_seq/constraint.sdc). The original inverter stays in the routed netlist as clkload0, an inverter with its output unconnected.
