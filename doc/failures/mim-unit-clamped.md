# MIM units clamped to 30 µm by the generator

## Symptom

Magic's cap_cmim generator, asked for the 36.35 µm unit of lf_core, printed "Capacitor width must be <= 30.0" and drew a 30 µm square. A layout built that way would have lost a third of C1 and C2, and only LVS would have noticed.

## Cause

The generator's defaults limit a MIM to 30 µm on each side (wmax and lmax). The kit's KLayout deck, as signoff runs it, passes the 36.35 µm units.

## Fix

The script passes wmax 40 and lmax 40 with every MIM it draws, so the units keep the sizes of circuits/lf_core.spice, and LVS compares them within 1%.
