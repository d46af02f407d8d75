# Precharge follower offset ten times the budget

## Symptom

The mismatch run of lf_pre at the slow corner (benches/blocks/pre.sp, 100 samples with seeds 1 to 100, schematic) gives follower 1 a mean offset of 1.16 mV and a sigma of 2.04 mV at its operating point, and follower 2 0.91 mV and 2.19 mV. Three sigma is 6.1 and 6.6 mV, against the 0.6 mV that the wake-up budget allows each follower.

## Cause

The mirror devices are 4/4 µm, so the pair of them has a threshold sigma of 2.5 mV. The input pair runs in strong inversion under its body effect (gm 23 µS against 19 µS for the mirror), so that threshold difference reaches the input almost in full. The input devices (80 µm² each) add 0.7 mV. The mean comes from the unequal drain voltages of the two halves: the mirror diode sits at 0.87 V and the output at 0.56 V, with 4 µm channels.

## Fix

None is adopted. A follower with a 250/12 µm pair in its own well on the tail and a 48/96 µm mirror reaches a mean of 0.12 mV and a sigma of 0.125 mV (80 samples at the slow corner, scratch deck, schematic), or 0.50 mV for the mean plus three sigma. Its 3,000 µm² gates, however, move several pC through the core node whenever the tail switches. In a scratch copy of benches/blocks/pre_switch.sp with that follower, the rising tail lifted the isolated node model from 0.56 V to 1.2 V, and with the gates behind switches the falling tail pulled it to 0.25 V. Wired straight to the node, the follower left it 35 mV off at the end of the precharge and pulled it down by 170 mV at turn-off.

A core node held by about 50 nA cannot return such charge within the precharge. A follower of this offset therefore needs a precharge in which its gates never face the core node while its tail switches, for example an input held on a low-impedance copy of the node until the follower has settled. That is a change of the wake-up architecture, and lf_pre keeps its first-cut pair and mirror until it is made.
