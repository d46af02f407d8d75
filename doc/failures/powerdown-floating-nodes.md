# Whole-macro runs stopped on floating nodes in power-down

## Symptom

Whole-channel transients stopped with "timestep too small" whenever a supply ramped, pd was asserted again, or a shifter input fell. The device named was nearly always Q1 or Qg of lf_bias, also when nothing in lf_bias moved at that instant (schematic, benches wake_pd_again, wake_vdd_first, wake_vddd_first, headroom and supply at typical). Which event stopped a run changed with any small change of the netlist or the options.

## Cause

Power-down leaves nodes between two off devices, in lf_bias (the collector nodes under the cascodes, the Q1 collector node c1, the vbx diode stack, the replica nodes x and xt, the start-up nodes ns1 and nb) and in each shifter (the node between its two pull-down devices while vdd_s is off). Held only by junction leakage, such a node has about 1e-12 S to any rail, so Newton's method cannot settle its voltage while large currents flow elsewhere. The leak chains of the shifters added a second cause, described in slow-precharge-end.md.

## Fix

The clamps of lf_core, lf_in and lf_out hold every loop node at a rail. Each shifter grounds its pull-down stack node while y is low, where it sits at vss anyway. lf_bias now holds c1, vbx, x1, x2, ng, nh, nr, nq, ns1, x, xt and nb at vss through minimum switches on en_b. The whole-channel decks start from the operating point in power-down instead of a supply ramp, and the sign-off options add abstol = 1e-14.

An earlier attempt at the lf_bias clamps made the tones and dcgain decks stop at 2.8 us at typical. With the chain capacitors of the shifters in place the clamps no longer do, and the tones deck at typical, wake_vdd_first at typical, channel at slow and wake at fast all run through (`signoff sim`, schematic).
