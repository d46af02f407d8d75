# Global placement took two CPU minutes

## Symptom

One run of the flow took 271 CPU s where the run before had taken 54 CPU s. The two global placement steps took 110 and 107 CPU s at 400% CPU for 52 cells, against under 1 CPU s each before.

## Cause

Eight ngspice runs of other benches were loading the 8 cores at the time. The placer's OpenMP threads spin while they wait for each other, and on a loaded machine they spin for most of each iteration.

## Fix

mk/flow.mk runs ORFS with OMP_WAIT_POLICY=passive, so waiting threads sleep. On the same loaded machine the two steps then took under 1 CPU s each and the whole flow 56 CPU s.
