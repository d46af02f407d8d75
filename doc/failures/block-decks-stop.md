# Block decks that no longer ran at every corner

## Symptom

Run at the three corners of the specification for the crossings table, three hand decks of benches/blocks/ stopped before they printed their figures (schematic).

| Deck | Corner | Message |
|---|---|---|
| lshift.sp | every corner | unknown subcircuit cap_cmim in lf_lshift |
| bias.sp | fast, with the deck's options | "timestep too small" in Q1 of lf_bias at 250.03 µs, as en falls |
| bias.sp | typical, with abstol 1e-14, rshunt 1 TΩ or both | the same, at 250.03 µs |
| input.sp | slow, with KLU or without | "timestep too small" in Q1 of lf_bias at 14.3 µs, 4 µs after en rises |

## Cause

The capacitors on the leak chains of lf_lshift are cap_cmim devices, and lshift.sp loaded only the MOS model sections, so the deck had not run since they were added. The other two decks stopped after the power-down clamps and the boost switch were added to lf_bias. The step in Q1 falls to 1e-20 s while the clamps pull the reference nodes to vss. This points to the integration rather than to the circuit, because the slow input deck ran through once KLU was off with nothing else changed, and the bias deck ran through with tighter tolerances.

## Fix

lshift.sp loads the kit's MIM section at the corner's cap case. bias.sp runs with trtol = 1 and chgtol = 1e-16 beside the sign-off options (abstol 1e-14, rshunt 1 TΩ), as the sequencer bench does. input.sp runs without KLU and with the same two tolerances, because without KLU alone it stopped again at the slow corner once the bias deck's I0 moved by 0.3%. It now takes 11 to 18 CPU s. With these changes every block deck runs at all nine corners of the crossings table, as recorded in the crossings datasheet.
