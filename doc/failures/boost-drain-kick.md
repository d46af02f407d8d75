# Runs stopped where boost fell in nanoseconds

## Symptom

In the clean-clone sign-off run with the drawn core and the default abstol, wake_pd_again stopped with "timestep too small" at 20.2 us at the slow corner and at 20.08 us at the fast corner, naming Q1 of lf_bias. Three tones and four dcgain mismatch samples stopped at 37.05 us, where boost falls at the end of the bias phase, naming en_b or a shifter node. The same wake_pd_again deck also stopped with abstol at 1e-13 or 1e-14 A.

## Cause

A hand run of the fast wake_pd_again run folder with every node saved shows that pd, asserted again at 20 us during the bias phase, resets the sequencer, so boost falls from 3.6 V to 0 within about 2 ns. Mbi of lf_in, the 0.9/100 um PMOS that sources the boost current into bd, then turns off, and part of its channel charge (about 0.35 pC if half of it, by an estimate from the gate area) goes into bd, which has only tens of femtofarads. bd rose to 4.6 V, a volt above vdd, forward-biasing Mbi's drain into its well, and the transient stopped while it fell back. The clamp Mbk and Mbke holds bd at vdd only once boost is low and en high, too late for a nanosecond edge, and in this case en falls at the same time.

## Fix

lf_in has a 26 um MIM square, about 1 pF, from bd to vdd. It divides the kick to about 0.4 V, follows vdd ramps, and during boost its charge goes into ireg through Mbu. With it, the fast wake_pd_again run folder ran through (157.6 us, hand run and post), and `signoff sim` of wake_pd_again gave 165.5 us at typical and 260.5 us at slow; the wake row gave 162.1, 251.0 and 158.8 us at typical, slow and fast (extracted core). The mismatch samples are drawn again with the added part, so the stopped samples cannot be rerun as they were; the next sign-off run shows which samples still stop.
