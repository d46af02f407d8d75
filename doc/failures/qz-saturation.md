# Qz saturated, DC gain 1.7 dB high

## Symptom

With the divider loop in place the DC gain of the core was 1.215 (1.7 dB) at the typical corner, although the transfer was linear.

## Cause

The regulating NMOS Mz (1/2 um) needed only 0.57 V of gate voltage, and Qz's collector sits on that gate. With its emitter at 0.49 V, Qz ran at 0.08 V collector-emitter voltage, in saturation, so its base-emitter voltage for the mirrored I4 was too high and I6 came out 9% low.

## Fix

Mz is now a long, narrow device (0.3/40 um) whose gate sits near 1.0 V at the same current, which leaves Qz about 0.5 V of collector-emitter voltage. The DC gain of the core is 1.0003.

The figures in this note come from schematic simulations at the typical corner, run from scratch decks that fed the blocks with bias currents from bench sources. Those decks are not kept; benches/blocks/core.sp is their successor for the input, core and output.
