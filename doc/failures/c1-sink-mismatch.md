# Cutoff spread from the 2·I0 sink of lf_core

## Symptom

The last sign-off run gave f3db from 7.06 to 10.00 kHz at the typical corner, 4.92 to 8.09 kHz at slow and 8.42 to 12.39 kHz at fast over the mismatch samples, around nominal values of 7.90, 6.20 and 10.09 kHz, and dcgain from −1.18 to 1.06 dB (schematic, tones and dcgain benches). In each sample a high cutoff came with a low gain.

## Cause

The sink of 2·I0 at c1 was an NMOS mirror of 1/20 µm devices, with a current mismatch of about 1.6% a device at 50 nA. By KCL at c1, I4 is this sink less the I0 of Q7, so its error is doubled in I4. Loop 2 then forms I2 as 2·I0²/I4 less I0, which doubles it again. With the other sources of mismatch switched off, the sink alone gave a cutoff sigma of 8.4% and a DC gain sigma of 0.38 dB in the core block bench, out of 10.1% and 0.55 dB with all of them (ten samples, typical, schematic).

## Fix

Not kept. Sink devices of 1/50 µm halve their current mismatch. In the same bench the sink now gives 4.1% and 0.19 dB. A 1/100 µm sink gave 2.8% and 0.13 dB, but its gate capacitance on i0_n, charged by I0, kept n_c1 at 0.59 of its final voltage through the bias phase, and the wake bench did not settle within 250 µs. The remaining spread and its sources are in the lf_core datasheet, section 7. On the extracted core, with the replica vbnc of lf_bias, the 1/50 µm sink and a 1/40 µm I4 mirror gave a wake-up of 179.1 µs and −41.2 dBc of THD at typical, and the longer devices broke the drawn core's DRC, so lf_core keeps its 1/20 µm sink. The cutoff row under mismatch stays open.
