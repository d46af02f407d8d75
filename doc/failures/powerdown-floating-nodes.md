# Whole-macro runs stopped on floating nodes in power-down

## Symptom

Whole-channel transients stopped with "timestep too small" whenever a supply ramped, pd was asserted again, or a shifter input fell. The device named was nearly always Q1 or Qg of lf_bias, also when nothing in lf_bias moved at that instant (schematic, benches wake_pd_again, wake_vdd_first, wake_vddd_first, headroom and supply at typical).

## Cause

Power-down leaves nodes between two off devices, in lf_bias (the collector nodes under the cascodes, the Q1 collector node c1, the vbx diode stack) and in each shifter (the node between its two pull-down devices while vdd_s is off). Held only by junction leakage, such a node has about 1e-12 S to any rail, so Newton's method cannot settle its voltage while large currents flow elsewhere. Which event stops a run changes with any small change of the netlist or the options.

## Fix

Partly done. The clamps of lf_core, lf_in and lf_out hold every loop node at a rail. Each shifter now grounds its pull-down stack node while y is low, where it sits at vss anyway. The whole-channel decks start from the operating point in power-down instead of a supply ramp, and the sign-off options add abstol = 1e-14, with which wake, wake_vdd_first and wake_pd_again run through at typical. Clamping the floating nodes of lf_bias as well was tried, and then the tones and dcgain decks stopped at 2.8 us at typical, so lf_bias is unchanged. The case with vdd_d ramped before vdd (wake_vddd_first) still stops at typical and is listed in signoff/pending.
