# Model cutoff 13% above the transistors

## Symptom

The first model of the core, fed the MIM values of C1 and C2 (8.21 and 31.75 pF), I0 = 50 nA, nf·UT from one junction array (26.68 mV) and a base-emitter parasitic of 0.28 pF, gave 8.98 kHz with the tones bench's multitone, against 7.95 kHz for lf_core alone on the same bench currents (hand runs, typical, extracted core). The row allows 5%.

## Cause

Not the node capacitance alone. With every MIM capacitor of the core doubled, the transistors' cutoff in an .ac run of lf_in, lf_core and lf_out fell from 7.91 to 3.97 kHz, exactly the factor of two that C alone gives, so parasitic capacitance and the middle-node poles move the cutoff by well under a percent (hand runs, typical, schematic core). Ammeters in the schematic core showed the operating currents instead: I2 = 45.4 nA, I4 = 51.7 nA and I6 = 93.4 nA with bench copies of 50 nA, so I6/I4 is 1.81 rather than 2. The linearised equations give ω0² = I2·I4/((2nUT)²·C1·C2), and the lower I6/I4 raises the damping, which puts Q at 0.63 instead of 0.69. Together these predict 7.81 kHz by hand against 7.91 kHz simulated. The core bench of lf_core also loses a quarter of its input into the 100 MΩ source resistor, which sits at the 1.42 V of the input diode, so its figure is not the channel's.

## Fix

The model takes two more parameters from the DC operating point of lf_in, lf_core and lf_out on bench copies of the corner's I0: the C1 node's sink over 2·I0 and loop 2's product over 2·I0². Its C1 and C2 are the capacitances of n_c1 and n_c2 measured in a block run of the powered-down core, wiring and junctions included. At typical the node capacitances lower the model's .ac cutoff from 9.04 to 8.80 kHz and the two ratios to 8.06 kHz. The model bench now compares the model with the enabled analog channel (model/channel.spice) rather than the core bench, and agrees within 1.7% at the three corners (clean-clone sign-off run).

## Planted fault beyond the multitone

The planted lf_src fault (the loop 2 copy 68 µm long) raised the channel's cutoff at the fast corner above the 13 kHz of the tones bench's last tone, and the model bench stopped without a figure, which a fault check does not count as a catch. The model bench's own multitone therefore has nine tones up to 17 kHz. With it the fault reads 11.29 kHz against the model's 7.88 kHz at typical, an error of 30% (`signoff sim signoff/lerlogfilter.toml model --corner typical` on a patched copy, enabled analog channel).
