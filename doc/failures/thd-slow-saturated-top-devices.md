# Second harmonic at the slow corner from saturated top devices

## Symptom

The thd bench gave -30.9 dBc at the slow corner against -40 dBc, with -43.3 and -44.6 dBc at typical and fast (schematic, `signoff sim signoff/lerlogfilter.toml thd`). Almost all of it was the second harmonic (-31.0 dB). The third stayed at -49.5 dB.

## Cause

A hand run of the slow deck with the core nodes saved shows the top devices of the compound pairs in saturation. At 0 C their bases sit three junctions above vss, up to 1.67 V at the current peak. The collector cascodes, 40/0.5 um NMOS with the substrate as body, hold the collectors 0.81 V under vbnc. vbnc was a fixed 2.03 V, so the collectors sat at 1.22 to 1.27 V, and the collector-base junctions were forward biased by up to 0.44 V. Q4's collector current is mirrored into the divider of loop 2, so the loss at the peaks bent the whole loop. The internal current exp((i0_f - lift)/2UT) already carried -32.7 dB of second harmonic, while the input path's carried -49.7 dB. With vbnc held at 2.35 V in a diagnostic run, the collectors sat at 1.49 to 1.53 V and the deck gave -42.2 dBc.

## Fix

vbnc now comes from its own branch in lf_bias. One I0 unit feeds a copy of one core cascode over three junctions of 16 instances, so vbnc follows the core's stack over process and temperature and every top collector sits about 0.1 V above its base. A fixed vbnc cannot do this at 2.7 V, because the P1 branch that set it has no room above 2.1 V there. The thd bench gives -42.3 dBc at the slow corner with this branch (schematic, `signoff sim signoff/lerlogfilter.toml thd --corner slow`).
