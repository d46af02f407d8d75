# Sequencer block bench counted a reset release wrongly at the slow corner

## Symptom

After the chain capacitors were added to the shifters, the seqblock bench at the slow corner read seq_phases = 1, while the typical and fast corners read 0 and every other row of the bench was met (schematic, `signoff sim signoff/lerlogfilter.toml seqblock --corner slow`). Both reset releases were found, at 5.41 and 12.31 us, and every phase check of the first wake-up passed.

## Cause

The bench, not the circuit. It counted the rising edges of rst_b as the mean of a 0/1 vector times its length. With the time points of that run the product came out a rounding step below 2, so the test for two releases failed although the echo printed 2. The chain capacitors only changed the number of time points. The phase checks summed their failures the same way.

## Fix

Every count in the bench is rounded to the nearest integer before it is compared. The deck's control section, rerun on the saved waveforms of the failing run, gives seq_phases = 0 at the slow corner.
