# ============================================================================
# final_exit.tcl    end of the finish step before its images
# ============================================================================

# The stock finish step then draws its images in the GUI. On the load that
# clock tree synthesis leaves at the gate's first inverter (clkload0, output
# unconnected) the drawing stops with GUI-0111 and the session never exits.
exit
