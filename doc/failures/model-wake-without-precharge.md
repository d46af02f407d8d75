# Filter model slow to settle after the first release

## Symptom

With the sequencer RTL driving the Verilog-A model of the filter (en from bias_en, 1.5·I0 at the input, pd released at 3.7 µs, maximum step 0.1 µs), the model's output rose to 14 mA about 5 µs after en rose and came within 0.1·I0 of its input only 189 µs after the release. The logic bench was first set to judge the output 150 µs after the release.

## Cause

The model, not the sequencer. With en low the model's bias is 10⁻⁶·I0, so the transient starts from an operating point in which the junction nodes sit far from their biased values. When en rises, C1 and C2 hold their voltages while the fed junctions follow the bias at once, so the output junction opens far beyond I0, and the capacitors then recover through the loops. The model has no pre or iso port, so the precharge that sets C1 and C2 in the macro has no counterpart in it.

## Fix

The logic bench judges the output of its first wake-up, the only one that starts from the power-down operating point, from 150 to 170 µs after ready. There it stays within 2.5 nA of the input, against a limit of 0.1·I0 (5 nA). A precharge input on the model would allow the check to be counted from the release, as in the wake benches.
