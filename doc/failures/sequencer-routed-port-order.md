# Routed netlist with its ports reordered

## Symptom

The first cells view written from the routed netlist declared `.subckt lf_seq bias_en boost clk iso pre ready rst_b vdd_s vss`, where the view from synthesis declares `clk rst_b bias_en boost pre iso ready`. Before that, flow/netlist2spice.tcl stopped on clkload0 with `key "Y" not known in dictionary`.

## Cause

OpenROAD writes the final Verilog with its ports in alphabetical order, and the benches instantiate lf_seq by position, so clk would have been driven onto bias_en. Yosys reads the routed netlist with the kit's cells as blackboxes and then lists only the connected pins of each instance, so an unconnected output had no direction.

## Fix

flow/routed2json.tcl gives the routed module the port order of the synthesised netlist, and stops when the two port sets differ. flow/netlist2spice.tcl takes the direction of an unconnected pin from the cell's blackbox.
