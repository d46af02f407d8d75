# Cutoff spread from the 2·I0 sink of lf_core

## Symptom

The last sign-off run gave f3db from 7.06 to 10.00 kHz at the typical corner, 4.92 to 8.09 kHz at slow and 8.42 to 12.39 kHz at fast over the mismatch samples, around nominal values of 7.90, 6.20 and 10.09 kHz, and dcgain from −1.18 to 1.06 dB (schematic, tones and dcgain benches). In each sample a high cutoff came with a low gain.

## Cause

The sink of 2·I0 at c1 was an NMOS mirror of 1/20 µm devices, with a current mismatch of about 1.6% a device at 50 nA. By KCL at c1, I4 is this sink less the I0 of Q7, so its error is doubled in I4. Loop 2 then forms I2 as 2·I0²/I4 less I0, which doubles it again. With the other sources of mismatch switched off, the sink alone gave a cutoff sigma of 8.4% and a DC gain sigma of 0.38 dB in the core block bench, out of 10.1% and 0.55 dB with all of them (ten samples, typical, schematic).

## Fix

Not kept. Sink devices of 1/50 µm halve their current mismatch. In the same bench the sink now gives 4.1% and 0.19 dB. A 1/100 µm sink gave 2.8% and 0.13 dB, but its gate capacitance on i0_n, charged by I0, kept n_c1 at 0.59 of its final voltage through the bias phase, and the wake bench did not settle within 250 µs. The remaining spread and its sources are in the lf_core datasheet, section 7. On the extracted core, with the replica vbnc of lf_bias, the 1/50 µm sink and a 1/40 µm I4 mirror gave a wake-up of 179.1 µs and −41.2 dBc of THD at typical, and the longer devices broke the drawn core's DRC, so lf_core keeps its 1/20 µm sink. The cutoff row under mismatch stays open.

## Attempts

Each attempt below is a change of circuit, run in the core block bench (benches/blocks/core_ac.sp, typical, schematic, 20 seeds for all groups) unless the line says otherwise. The rows f3db_mismatch and dcgain_mismatch stay in signoff/pending with the figures of the last clean-clone sign-off (6.90 to 9.23 kHz and −0.82 to 1.34 dB at typical, 5.27 to 7.42 kHz and −0.59 to 1.63 dB at slow, 8.98 to 11.43 kHz and −0.87 to 1.11 dB at fast, extracted core).

| Attempt | Change | Figure | Kept |
|---|---|---|---|
| 1 | sink devices 1/50 µm, I4 mirror 1/40 µm | all groups 6.16% and 0.443 dB, against 9.60% and 0.592 dB; wake 179.1 µs at typical on the extracted core (`signoff sim ... wake --corner typical`) | no, the wake-up slowed and the drawn core broke DRC |
| 2 | sink devices 1/100 µm | all groups 4.97% and 0.40 dB; the whole-channel wake bench did not settle within 250 µs (typical, schematic, run build/mm_wake) | no |
| 3 | loop 2 arrays doubled (Qx, Qy and Qz of 128, Q6 of 256) | nominal cutoff of the block bench 4.5% lower, since Q6's collector-substrate capacitance adds to C2 | no |

The three attempts show that device size alone cannot reach a cutoff sigma of 1.3%, because I4 and I2 are formed as differences in Frey's equations. A sink fed by two I0 units and a loop 2 that does not form I2 as 2·I0²/I4 less I0 are the changes left.

