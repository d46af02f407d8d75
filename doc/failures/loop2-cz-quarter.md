# A smaller Cz sped up the wake-up but was not kept

## Symptom

The wake-up misses 150 us at every corner. A hand run of the typical wake deck with the core nodes saved (extracted core, with the boost-drain capacitor of lf_in) shows cz, the gate of Mz, climbing from vss after en: 0.58 V at 20 us, 1.14 V when the bias phase ends at 37 us, and 1.02 V settled only after about 100 us. Until Mz conducts, Qz's emitter current goes into Q6's base, so Q6 sinks far more than its I6 from n_c2, which fell from 0.36 to 0.16 V between 20 and 25 us. When the bias phase ended, n_c1 was still 61 mV below its settled value (nc1_ratio 0.867), and the precharge copied that state.

## Attempt

Cz a quarter of its area (8 um square in place of 16 um), in the schematic, the layout and the extracted netlist. Results (`signoff sim`, extracted core, abstol 1e-11 A): wake 136.0 us at typical, 203.6 us at slow and 152.7 us at fast, against 162.1, 251.0 and 158.8 us before; nc1_ratio 0.998 at typical. loops kept 60.5 degrees at worst, and lf_core signed off with the smaller Cz (DRC, LVS, core_f3db).

## Why it was not kept

With it, wake_iso_gain at the slow corner rose to 1.0506 against at most 1.05 (1.0428 before; the same with abstol 1e-12 A), and the typical tones deck stopped with "timestep too small" at 61.2 us, where pre falls, with abstol 1e-11 and 1e-12 A. Both rows were met before, and there was no time left in that round to find the cause of either, so Cz stays a 16 um square. The figures above show that the start of loop 2 is the lever on the wake-up; a faster start of Mz that leaves the divider's settled gain alone is the next step.
