# Wake-up slower after the core capacitors were scaled

## Symptom

With the core capacitors scaled by 0.85 to centre the cutoff, the wake-up settling at the typical corner went from 138 us to 156.6 us, against 150 us (schematic, `signoff sim signoff/lerlogfilter.toml wake --corner typical`). At fast it went from 152.9 us to 144.0 us. The output of that typical run sits within 0.7 nA of its final value at the end of the bias phase (35 us), falls 28 nA below it within 5 us of the followers turning on, and is still 8.6 nA above it at 70 us, after iso has fallen. From there it decays with a time constant of about 28 us, the envelope of the 7.9 kHz Butterworth response, so 60 us pass before it stays within 1% of IA.

## Cause

Not shown by simulation yet. Analysis points at the followers of lf_pre. Each input pair (20 um by 4 um) puts a few hundred femtofarads of gate capacitance on n_c1 or n_c2, where the fixed capacitor parts are now 0.51 and 1.90 pF. The tail turning on and off therefore kicks both core nodes, and the larger share of gate capacitance on the smaller fixed parts makes each kick larger. iso falls one clock cycle after pre, which may leave too little time for the core on its fixed parts to recover from the kick at the end of the precharge.

## Precharge seen on the core nodes

A hand run of the typical wake deck of that sign-off run, with the core nodes probed (schematic, same netlist), shows where the error comes from. The table below gives the node voltages against lift.

| Time (us) | lift (V) | n_c1 - lift (mV) | n_c2 - lift (mV) | State |
|---|---|---|---|---|
| 36.8 | 0.4871 | -1.9 | 3.6 | end of the bias phase |
| 45.0 | 0.4427 | 3.0 | -5.7 | precharge |
| 61.5 | 0.3153 | -57.3 | -41.0 | pre falling |
| 70.0 | 0.4534 | -40.5 | -35.7 | iso low |
| 240.1 | 0.4796 | -27.0 | -24.4 | settled |

So the states at the end of the bias phase are 25 to 30 mV from their settled values, which the wake-up budget assumes they reach on the fixed parts. During the precharge the states move toward their settled values, and the followers carry the switched parts with them. Those parts return to lift, so their charging current leaves through lift's junction, and the whole stack falls by 170 mV. It takes about 15 us after iso to return. At the end of the bias phase Qz's base-emitter voltage is 4.8 mV above its settled value and Q6's 6 mV below it, so loop 2 carries a different I4 while boost is high. Why the bias-phase state differs is not shown yet.

## Fix

None yet. The next steps are a longer gap between pre and iso in lf_seq, or a smaller input pair, each checked against the followers' offset budget. The wake row stays in signoff/pending with these figures.
