# Input path stayed off for most of the wake-up

## Symptom

With a 0.5·I0 DC input, the first cut of lf_in carried no current into the core at the end of the 32 µs bias phase. ireg was still at 0 V then, and the core input only began to conduct about 145 µs after en at the typical corner. At the slow corner ireg had not settled 300 µs after en.

## Cause

Two delays added up. In power-down the source's current had nowhere to go, so it charged the pin to 2.5 V (2.1 V at the slow corner), and the IA sink took about 60 µs to bring it down. Only then could ireg rise, and its only pull-up was I0/2 into the 3.75 pF of Cc, about 6.7 mV/µs.

## Fix

The pin is held at vss in power-down. While boost is high, a follower lifts ireg with a boost current of 0.5 to 1.5 µA that does not depend on the bias, and a replica of Ma turns the follower off just below the operating point. The regulation settles the rest on I0/2, so the boost path is already off when boost falls. The figures of the fix are in the lf_in datasheet.

The figures in this note come from schematic simulations at the typical and slow corners, with lf_bias, lf_src, the first cut of lf_in and the core input load of benches/blocks/input.sp, in a scratch deck that is not kept.
