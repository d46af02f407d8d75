# Input without a mirror lost its headroom to the source resistor

## Symptom

A version of lf_in that fed the core from a 2 IA source and let the common gate draw IA - iin out of the core input had 9% THD at 80% modulation at the typical corner.

## Cause

The source's 100 MOhm resistor takes the pin voltage over 100 MOhm (about 5 nA) from the pin. In that version it is subtracted from the core's class-A current, so at the negative peak of an 80% tone the core ran at about 5 nA.

## Fix

The input keeps its PMOS mirror, so the resistor current adds to the core's class-A current (IA + V/R - iin). The inversion is undone in lf_out.

The figures in this note come from schematic simulations at the typical corner, run from scratch decks that fed the blocks with bias currents from bench sources. Those decks are not kept; benches/blocks/core.sp is their successor for the input, core and output.
