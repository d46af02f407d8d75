# Bench load without its junctions on the extracted core

## Symptom

The first tones run with the extracted lf_core (signoff sim signoff/lerlogfilter.toml tones --corner typical) stopped at once with "unknown subckt: ... lf_core_j8" in the next stage of the harness.

## Cause

benches/next_stage.spice built its compound diode from lf_core_j8, a junction array defined in circuits/lf_core.spice. A deck receives that file from signoff only with the schematic of lf_core, and the extracted netlist is flat.

## Fix

The next stage defines its own array of eight npn13G2 instances, so the bench load no longer depends on the view of lf_core.
