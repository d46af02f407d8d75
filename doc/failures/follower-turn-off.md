# Precharge followers discharged the switched parts as they turned off

## Symptom

In benches/blocks/pre_switch.sp (schematic) the first-cut lf_pre copied n_c1 onto c1_top to within 1.2 to 1.8 mV, but when pre fell, c1_top dropped by a further 5.7 mV (slow), 7.7 mV (typical) and 10.8 mV (fast) before iso released it, and c2_top by 1.4 to 2.7 mV. These errors decay only with the filter once iso falls, and 1.3 mV already takes 81 to 88 µs at the slow corner.

## Cause

The OTA drove its capacitor directly. When the tail switch opened, the mirror gate decayed slowly through its diode, so Mn2 kept sinking current from the capacitor, and the channel charge of Mp2, whose gate and drain both sit on the output, emptied into it.

## Fix

Each follower now reaches its switched part through a small NMOS switch, Sout. A delay inside lf_pre orders the edges: the tail turns on 0.25 to 0.40 µs before Sout closes, and Sout opens 0.22 to 0.34 µs before the tail turns off, after which the mirror gate and the feedback gate are clamped to vss. The drop is now 0.15, 0.25 and 0.34 mV on c1_top and below 0.1 mV on c2_top at the slow, typical and fast corners (same bench).

The falling tail now moves the core node itself further, by 7 to 11 mV in the node model against 3 to 8 mV before, and the core recovers from it only in part during the microsecond before iso falls. Spread over C1 or C2, the worst case is about 0.5 to 0.6 mV. The wake bench on the whole channel judges the sum.
