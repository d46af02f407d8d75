# Collector cascodes left Q2 and Q4 in saturation

## Symptom

With the HBT collector cascodes at a gate voltage of 2.0 V, the shared collector node of Q2 and Q4 sat at 1.15 V, only 0.18 V above their emitters, at the typical corner.

## Cause

The sg13_hv NMOS needs about 0.8 V of gate-source voltage at these currents, with its source 1.2 V above the substrate, more than the 0.5 V that was assumed.

## Fix

The cascodes are sized wide and short (40/0.5 um), which with vbnc at 2.0 V from lf_bias puts the collectors near 1.3 V, 0.34 V above the emitters of Q2 and Q4 at the typical corner (DC sweep of lf_core with ideal bias currents). The margin at the slow corner is smaller and is not measured yet. At 3.6 V supply every HBT stays below 1.5 V collector-emitter, because the collectors follow vbnc, not vdd.

The figures in this note come from schematic simulations at the typical corner, run from scratch decks that fed the blocks with bias currents from bench sources. Those decks are not kept; benches/blocks/core.sp is their successor for the input, core and output.
