# Floquet bench with tight reltol has no operating point

## Symptom

With reltol at 1e-5 or 1e-6, the two-channel deck of the floquet bench stops at the operating point with "Too many iterations without convergence" after 200 to 300 Newton iterations, although every node has settled within about 1 µV. Dynamic and true gmin stepping fail as well. With the configuration's reltol of 1e-4 Newton converges in 45 iterations (schematic, typical corner, hand runs of the bench deck).

## Cause

Which test of ngspice's operating point fails at the tighter reltol was not found, since the node voltages agree between iterations well within it. ngspice copies the tolerances into an analysis when it starts, so an option set after a stop does not reach the resumed transient (checked on a small deck, whose resumed run kept its number of time points), and the transient cannot take tighter tolerances than its own operating point. A transient with uic, started from initial conditions written from a loose operating point, would avoid the tight one, but the run would have to write the expanded deck and read it back, and ngspice 45 has no command that writes initial conditions. It was not tried.

## Fix

The bench tightens abstol to 1e-16 and chgtol to 1e-17, with which the operating point converges, and keeps reltol at 1e-4. The difference of the two channels before the pulse stays near 1e-13 A, and the disturbance stays ten times above it for one period of the 5 kHz tone, so the exponent is fitted from two whole-period samples at each phase.
