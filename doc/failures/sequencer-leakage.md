# Sequencer leakage exceeds the power-down budget

## Symptom

The synthesised sequencer (54 kit cells, 13 flops) draws 260 nA from vdd_d in power-down at the fast corner (1.32 V, 70 °C) with clk running, and 259.5 nA with clk stopped (block deck benches/blocks/seq.sp). The specification allows 100 nA for both supplies of the whole macro.

## Cause

It is leakage of the low-voltage standard cells, not switching: one reset flop leaks about 12 nA at that corner. Stopping the clock at the pin removes the dynamic part only.

## Fix

None yet. The idd_pd row stays pending. The candidates are a supply switch for the sequencer's cells in power-down with a reset held until its supply is up, or fewer flops (a shorter counter), and both need a review of the wake-up sequence.
