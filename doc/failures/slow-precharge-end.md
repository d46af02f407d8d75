# Whole-channel runs stop at the end of the precharge at the slow corner

## Symptom

Every whole-channel transient at the slow corner stopped with "timestep too small" at 61.1 us, when pre falls at the end of the precharge phase. The device named was Qdet of lf_bias (schematic, `signoff sim signoff/lerlogfilter.toml tones` and `dcgain` at slow, and the tones mismatch samples at slow). The same decks ran through at the typical and fast corners.

## Cause

The leak chain of the pre shifter. Its sixteen 10 um devices meet at nodes that carry only the junctions of two minimum devices. When the one-shot lifts x within a few nanoseconds, the channel charge of the long devices swung the chain nodes next to x by volts in the simulation (c15 fell to -1.8 V while x rose to 2.5 V), and a wave of such swings ran down the chain for several microseconds. The step size collapsed on that wave. The device named in the message was not involved. The rework of lf_pre had only moved the pre edge onto a time step where the wave grew.

## Fix

Each chain node of lf_lshift carries a 6 fF MIM capacitor to vdd. A hand run of the failing slow channel deck up to 61.2 us with 1 fF or 5 fF on the chain nodes ran through, the chain nodes then staying between 1.9 and 2.6 V with 5 fF. With the capacitors the channel bench runs through at the slow corner (`signoff sim ... channel --corner slow`, schematic).
