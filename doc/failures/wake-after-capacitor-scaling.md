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

## The slow corner on the extracted core

With the drawn core and C1's fixed part halved, the slow wake run is still outside its band at 250 us (`signoff sim signoff/lerlogfilter.toml wake --corner slow`, extracted core). A hand run of its run folder with the core nodes saved shows that the core is far from its operating point when the bias phase ends at 37 us: lift is at 0.316 V against 0.538 V settled, and n_c1 and n_c2 lie 100 and 130 mV below lift, where they settle 20 mV below it. The switched tops float with lift while iso is high, as intended. In the last 7 us of the bias phase n_c2 falls from 0.375 to 0.188 V. Qz's emitter s is then 40 mV above its settled value, so Q6 sinks about five times its settled I6 from n_c2, while cz, the gate of Mz, climbs only slowly with the rest of the core (0.81 V at 37 us, 1.05 V settled). When pre rises the followers drive the switched tops down to n_c1 and n_c2, 100 mV below lift, and the charge for that pulls lift down to 0.12 V, where it stays through the precharge. After iso falls lift has to climb 0.42 V with the whole capacitor bank on it, which takes until about 120 us, and the filter's own ringing at 6 kHz then decays past 250 us.

So at the slow corner the precharge copies a state that is not the operating point, and the followers make it worse. The next steps are a faster start of loop 2 while bias_en is high, so that I6 does not overshoot while I4 is still small, and a bias phase that ends only once lift is near its operating point. The wake decks now run for 150 us longer, so that the slow corner gives a figure.

## Attempts

Each attempt below is a change of circuit. The wake row and its three cases stay in signoff/pending with the figures of the last clean-clone sign-off (wake 162.1, 251.0 and 158.8 µs at typical, slow and fast, extracted core).

| Attempt | Change | Figure | Kept |
|---|---|---|---|
| 1 | Cz a quarter of its area (note on the quarter Cz) | wake 136.0, 203.6 and 152.7 µs (`signoff sim`, extracted core) | no, wake_iso_gain at slow rose to 1.0506 and the typical tones deck stopped |
| 2 | two I0 units on the vbnc replica (note on the vbnc replica) | slow wake 175.5 µs against 180.1 µs (schematic core); the extracted core missed headroom (2.731 V) | no |
| 3 | sink 1/50 µm and I4 mirror 1/40 µm (note on the 2·I0 sink) | wake 123.3 µs at typical (schematic), 179.1 µs on the extracted core | no |
| 4 | C1's fixed part halved (note on the isolated state's ringing) | wake_iso_ripple 0.60% at slow, wake unchanged within a microsecond | yes |

The waveforms of these runs show four causes: fixed capacitor parts small against the middle nodes' collector-substrate capacitance, loop 2 starting slowly, the precharge current pulling lift down, and follower offsets of 6.1 and 6.6 mV at three sigma. Each needs a change of the wake-up scheme rather than of a device size.

