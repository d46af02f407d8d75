# Whole-macro runs stopped on floating junctions in power-down

## Symptom

The operating point of the whole macro in power-down did not converge (gmin and source stepping failed). Transients started with uic stopped with "timestep too small" at the first clock edges after pd was released, always on an npn13G2 of the bias or the core, at the typical corner.

## Cause

With every current source off, the nodes between junction arrays have no path to a rail except junctions at zero bias, about 1e14 Ohm. Each clock edge couples into them, and Newton's method cannot settle those nodes.

## Fix

lf_core, lf_in and lf_out clamp every loop node to a rail while en is low, so the capacitors also start from 0 V. The benches ramp the supplies from 0 V and start without an operating point (uic), and the simulator option rshunt = 1e12 ties every node to ground through 1 TOhm, which moves a 50 nA loop by far less than its mismatch. This is not enough yet. The whole-channel transient still stops with "timestep too small" at 16.5 us, the second clock edge after pd is released, at the typical corner. The options tried were gear with rshunt at 1e12 and 1e9 Ohm, with trtol 1 and 3, chgtol 1e-16, itl4 100, gmin 1e-10 and reltol 1e-3, and trapezoidal integration. Each stopped at or before that edge, on a junction of lf_bias or on the clk or pd node, which points at the switching of the sequencer at that edge more than at one floating node. One run with narrower collector cascodes in lf_core went past it but had not finished its 2.65 ms after 30 CPU minutes, when the sign-off tool stopped it. The channel row stays pending until this is found.
