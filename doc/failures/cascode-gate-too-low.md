# Collector cascodes left Q2 and Q4 in saturation

## Symptom

With the HBT collector cascodes at a gate voltage of 2.0 V, the shared collector node of Q2 and Q4 sat at 1.15 V, only 0.18 V above their emitters, at the typical corner.

## Cause

The sg13_hv NMOS needs about 0.8 V of gate-source voltage at these currents, more than the 0.5 V that was assumed.

## Fix

The cascodes are wide (10/1 um), so they run in weak inversion, and vbnc is raised to about 2.3 V, which puts the collectors near 1.45 V. At 3.6 V supply every HBT stays below 1.5 V collector-emitter, because the collectors follow vbnc, not vdd.
