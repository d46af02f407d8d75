# Whole-macro runs stopped on floating junctions in power-down

## Symptom

The operating point of the whole macro in power-down did not converge (gmin and source stepping failed). Transients started with uic stopped with "timestep too small" at the first clock edges after pd was released, always on an npn13G2 of the bias or the core, at the typical corner.

## Cause

With every current source off, the nodes between junction arrays have no path to a rail except junctions at zero bias, about 1e14 Ohm. Each clock edge couples into them, and Newton's method cannot settle those nodes.

## Fix

lf_core, lf_in and lf_out clamp every loop node to a rail while en is low, so the capacitors also start from 0 V. The benches ramp the supplies from 0 V and start without an operating point (uic), and the simulator option rshunt = 1e12 ties every node to ground through 1 TOhm, which moves a 50 nA loop by far less than its mismatch. The bias still needs the same treatment: the last whole-channel attempt stopped at 31.5 us on a junction of lf_bias.
