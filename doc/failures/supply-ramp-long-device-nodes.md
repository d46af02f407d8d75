# Supply ramp stopped on the next stage's start-up pull

## Symptom

The wake_vdd_first deck at the typical corner stopped with "timestep too small" at 4.7 us, while vdd ramped, naming Q1 of the macro's lf_bias (schematic, `signoff sim signoff/lerlogfilter.toml wake_vdd_first --corner typical`). The wake_vddd_first deck stopped the same way at the slow corner at 5.7 us.

## Cause

A hand run of the same deck with every node saved shows the next stage's lf_bias, whose en is tied to its supply. While that supply ramped, nb reached 10 V and nk and nkc 4 to 6 V, with the supply below 1 V. Each of these nodes is the drain of a long device (0.3 um by 100 or 300 um) with its gate on en, and has no other device that conducts at that time. The channel charge of the long device lands on a node of a few femtofarads.

## Fix

A small MIM capacitor from each of nb (4 by 4 um), nk and nkc (3 by 3 um) to vss in lf_bias. With them the typical wake_vdd_first deck runs to its end and gives a settling time of 160.9 us (hand run of the sign-off deck, schematic).
