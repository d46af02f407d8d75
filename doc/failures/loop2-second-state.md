# Loop 2 referred to vss through Q3 and Q4 had a second operating point

## Symptom

The first loop 2 put Q6's base on the emitter of a follower Qu from Q4's middle node, with Qr, driven from Q3's middle node through Qg, sinking the current of Qu. A DC sweep of the core with ideal bias currents at the typical corner gave a DC gain of about 1 near 50 nA but Iout = 18 nA for Iin = 10 nA. The transient's own operating point then landed in a second state with b at 0.71 V, about 38 uA in Qr and the output near 500 nA, from which the core drifted for milliseconds.

## Cause

The current shared by Qu and Qr was set by exp(V(b)/UT), a single-junction exponential of the C2 node. It fell to about 1 nA at the low end of the input, where the base current of Q6 (0.3 nA) no longer cancelled, and at high b it grew without bound. Its base current then fed back into Qg.

## Fix

Loop 2 is now a translinear divider whose currents are all set by bias or signal sources. Q4's collector current is copied by a PMOS mirror into the collector of Qz, Mz regulates Qz onto that copy, and Qx, Qy carry I0. The DC sweep is linear from 10 to 90 nA (gain 1.0003) and the transient starts at the right point.

The figures in this note come from schematic simulations at the typical corner, run from scratch decks that fed the blocks with bias currents from bench sources. Those decks are not kept; benches/blocks/core.sp is their successor for the input, core and output.
