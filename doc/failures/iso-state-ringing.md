# Core rings on its fixed capacitor parts at the slow corner

## Symptom

wake_iso_ripple missed at the slow corner in the clean-clone sign-off run with the drawn core: 1.0037% against 1%, with 30 fF on n_c1, and 0.94% and 0.93% in the other two cases. It had been met with the schematic core.

## Cause

The output of the slow wake_iso deck after the 10% input step (hand run of its run folder, extracted core) rises for 25 us, overshoots the final value by 30% of the step at 33 us, falls below it at 57 us and rises again through the 60 to 80 us window in which the swing is read. An AC run of the same deck from the input to the core nodes shows the core on its fixed parts peaking by 1.40 at 20 kHz, with more than 600 degrees of phase at 1 MHz. The design value of the fixed parts, C1 and C2 divided by 17, puts that section near 100 kHz, but the poles of the junction arrays lie close to it. Halving both fixed parts moved the peak only to about 22 kHz; making C1's larger raised the peaking (1.63 with twice its area), and making C1's smaller lowered it (1.31 with half its area, 1.26 with a quarter). Neither the compensation capacitor of the input regulation nor the I4 mirror or Cz of loop 2 moved the peak.

## Fix

C1's fixed part is half its former area, 12.94 um square in place of 18.3 um, in the schematic and the layout. C1 loses 3%. wake_iso_ripple at the slow corner fell to 0.60% at most over the three cases, and the fast and typical cases are below it (`signoff sim signoff/lerlogfilter.toml wake_iso`, extracted core). f3db at slow moved from 6.16 to 6.13 kHz and at fast 10.04 kHz (tones). lf_core signs off with the new part (DRC, LVS, core_f3db).
