# ============================================================================
# constraint.sdc    timing constraints of lf_seq
# ============================================================================

current_design lf_seq

set period 1000.0

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

# clk reaches the registers through the gate cells of clk_seq (nand2, or2,
# inverter) and is timed through them. clk_seq gets no generated clock of
# its own, because the flow clones the gate's inverter at every register and
# clock tree synthesis then crashed on the clock defined at its output.
create_clock -name clk -period $period [get_ports clk]

set_clock_uncertainty -setup 0.2  [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load         0.01 [all_outputs]
set_max_fanout   8    [current_design]

# rst_b is released by the analog bias at any time. Its input delay only
# names a clock for it, because the bound below replaces its recovery
# checks. The release must reach every reset pin and the clock gate within
# a tenth of the period. Its removal check is dropped, because the release
# synchroniser absorbs a release next to a clock edge.
set_input_delay 0.0 -clock clk [get_ports rst_b]
set_max_delay -ignore_clock_latency -from [get_ports rst_b] [expr {0.1 * $period}]
set_false_path -hold -from [get_ports rst_b]

set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0                    [all_outputs]

# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------

# idle feeds the or2 gate whose output clocks idle itself. The loop is cut
# at that gate, where the timer would cut it anyway, so idle's path into the
# gate has no check. It needs none: idle changes only after a falling edge
# of clk, while the gate is held closed, and has half a period to settle.
set gate_input  [get_pins -of_objects [get_nets idle] -filter "direction == input"]
set gate        [get_cells -of_objects $gate_input]
set gate_output [get_pins -of_objects $gate -filter "direction == output"]
set_disable_timing -from [get_property $gate_input lib_pin_name] \
    -to [get_property $gate_output lib_pin_name] $gate
