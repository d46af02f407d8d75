# Boost shifter held at mid-rail

## Symptom

With clamps to vss added on both stack nodes of lf_lshift, the block bench of the sequencer (benches/seqblock.sp, schematic, typical and slow) counted one phase error. The boost shifter's output rose with bias_en and then stayed at 1.49 V of 3.3 V, with its internal node x at 1.55 V, for the whole bias phase (typical). The other shifters, with lighter loads, switched.

## Cause

The clamp on k, the source node of the one-shot's cut-off device, was gated by y_b. When a rises, the stack pulls x down and y rises, but y_b is still high for a while, so the clamp and the cut-off device conduct together. That is the one-shot's own path, so the mirror pulls x up against the stack. With the 650 fF on boost and boost_b, y rises slowly enough for this to settle into a stable state at mid-rail.

## Fix

k has no clamp. The clamp on s1, between the two stack devices, stays, because it only strengthens the pull-down. k floats in power-down as in the first cut, on its estimated wire load.
