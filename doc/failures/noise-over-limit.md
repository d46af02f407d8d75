# Input-referred noise over the limit

## Symptom

The noise bench gives 100.7 to 120.9 pA at the three corners and both temperatures, against the specification's 80 pA (schematic, `signoff sim signoff/lerlogfilter.toml noise --corner CORNER --samples 0`, figures in the input-referred noise datasheet, section 2).

## Cause

The noise is white. At typical and 27 °C the shot noise of the loop 2 divider (Qx, Qy, Qz, Q6) carries 25% of the noise power, the 2·I0 sink at the C1 node 24%, the I0 copies of lf_src 22% and loop 1 11%. The divider enters the C2 node at twice the relative noise of each of its junctions, and the sink is a 1:2 mirror that doubles the noise of its diode and of its source unit, with NMOS devices at gm/ID = 10.2 /V.

## Fix

Not done. The circuits are unchanged, and the row stands in signoff/pending. The last clean-clone sign-off gives 99.8 and 105.1 pA at typical, 105.7 and 111.2 pA at slow and 96.1 and 101.3 pA at fast, at 27 and 70 °C (extracted core).

## Attempts

No change of circuit has been made for this row yet, so none counts toward the three attempts. The sink of 1/50 µm tried for the cutoff spread (note on the 2·I0 sink) lowers its gm/ID from 10.2 to about 7 /V by hand estimate, but the noise bench was not run with it. Meeting the row needs degenerated sources and sinks, a 1:1 sink fed by two I0 units and a loop 2 with fewer noisy junctions, which rebuild lf_src, the sink and loop 2.
