# Input-referred noise over the limit

## Symptom

The noise bench gives 100.7 to 120.9 pA at the three corners and both temperatures, against the specification's 80 pA (schematic, `signoff sim signoff/lerlogfilter.toml noise --corner CORNER --samples 0`, figures in the input-referred noise datasheet, section 2).

## Cause

The noise is white. At typical and 27 °C the shot noise of the loop 2 divider (Qx, Qy, Qz, Q6) carries 25% of the noise power, the 2·I0 sink at the C1 node 24%, the I0 copies of lf_src 22% and loop 1 11%. The divider enters the C2 node at twice the relative noise of each of its junctions, and the sink is a 1:2 mirror that doubles the noise of its diode and of its source unit, with NMOS devices at gm/ID = 10.2 /V.

## Fix

Not done. The circuits are unchanged, and the row stands in signoff/pending.
