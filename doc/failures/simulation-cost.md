# Whole-channel runs far over the CPU budget

## Symptom

A whole-channel transient with the sequencer as kit transistor cells, a draft of lf_bias and trtol = 1, chgtol = 1e-16 took 20 CPU minutes to reach 31.5 us before it stopped (schematic, typical, benches/channel.sp). A later run with narrower collector cascodes had not finished its 2.65 ms after 30 CPU minutes. The budget is 120 CPU seconds for a whole bench.

## Cause

The 54 cells are about 500 PSP transistors, whose OSDI evaluation costs about 8 ms a Newton iteration. Each clock edge needs about 20 time points, and the kit cells need trtol = 1 and chgtol = 1e-16 to count correctly, which multiplies the time points. The supply ramp and the bias start-up add stiff transients of the 1,200 junctions.

## Fix

Open. The long benches already stop the clock once the wake-up is over, and the tones bench fits all seven tones from one run. The remaining cost is the wake-up itself, and until it is cut only the channel bench and the block-level startup bench are in the sign-off configuration.
