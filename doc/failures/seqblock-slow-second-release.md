# Sequencer block misses a reset pulse at the slow corner

## Symptom

With the chain capacitors of the shifters in place, the seqblock bench at the slow corner counts one rising edge of rst_b through half of vdd_d where it expects two, so seq_phases reads 1 instead of 0 (schematic, `signoff sim signoff/lerlogfilter.toml seqblock`). The typical and fast corners read 0, and every other row of the bench is met at all three corners. A hand run of the same slow deck with the chain capacitors removed reads 0, with both releases found (5.41 and 12.31 us).

## Cause

Not isolated yet. The second power-down of the bench lasts 1.8 us. The rising edge is counted on rst_b alone, so rst_b did not fall below half of vdd_d in that window, although vdd_s did fall below it. The chain capacitors give vdd_s a path through the gate capacitance of the 64 chain devices to a node held by a capacitor, which can slow its discharge through the weak device of lf_dsw, and that may leave rst_b, which sits on vdd_s, above the threshold.

## Fix

None yet. The candidates are a stronger discharge of vdd_s in lf_dsw or smaller chain capacitors (1 fF already kept the slow channel run going in a hand run), each to be checked against the whole-channel runs at the slow corner. The row stays in signoff/pending.
