# Wake-up slower after the core capacitors were scaled

## Symptom

With the core capacitors scaled by 0.85 to centre the cutoff, the wake-up settling at the typical corner went from 138 us to 156.6 us, against 150 us (schematic, `signoff sim signoff/lerlogfilter.toml wake --corner typical`). At fast it went from 152.9 us to 144.0 us. The output of that typical run sits within 0.7 nA of its final value at the end of the bias phase (35 us), falls 28 nA below it within 5 us of the followers turning on, and is still 8.6 nA above it at 70 us, after iso has fallen. From there it decays with a time constant of about 28 us, the envelope of the 7.9 kHz Butterworth response, so 60 us pass before it stays within 1% of IA.

## Cause

Not shown by simulation yet. Analysis points at the followers of lf_pre. Each input pair (20 um by 4 um) puts a few hundred femtofarads of gate capacitance on n_c1 or n_c2, where the fixed capacitor parts are now 0.51 and 1.90 pF. The tail turning on and off therefore kicks both core nodes, and the larger share of gate capacitance on the smaller fixed parts makes each kick larger. iso falls one clock cycle after pre, which may leave too little time for the core on its fixed parts to recover from the kick at the end of the precharge.

## Fix

None yet. The next steps are a longer gap between pre and iso in lf_seq, or a smaller input pair, each checked against the followers' offset budget. The wake row stays in signoff/pending with these figures.
