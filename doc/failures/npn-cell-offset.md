# Junction rows off the npn13G2 cells by 70 nm

## Symptom

The first layout of lf_core failed the kit's DRC deck with 1,160 Metal1 spacing errors (M1.b, 0.165 µm against 0.18 µm), one at every npn13G2 cell of the junction rows, between the row's base bus and the cell's emitter Metal1 (signoff run signoff/lf_core.toml --only drc,lvs).

## Cause

Magic places a cell by the lower left corner of its own bounding box. For the kit's npn13G2 cell that box leaves out the pSD ring, which reaches 70 nm further on every side, so each cell sat 70 nm to the left of and below the point that the script took for the centre of its emitter. The row buses were drawn from the emitter's coordinates in the GDS and therefore overlapped the cell's base and collector strips only in part, 70 nm closer to the emitter.

## Fix

layout/lf_core.tcl reads the cell's bounding box in Magic once and places every cell by that offset. The junction rows are clean in the deck since.
