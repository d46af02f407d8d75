# Headroom figure set by the wake-up tail and the ramp's slope

## Symptom

With the lift bias in lf_core the headroom bench gave 2.712 V at the slow corner against at most 2.7 V, where the netlist before it had given 2.651 V (`signoff sim signoff/lerlogfilter.toml headroom --corner slow`, extracted core). Every node of the stack sat within 5 mV of the former netlist's over the whole ramp.

## Cause

The bench took its reference output from 250 to 300 µs and ramped vdd down by 0.8 V in 1 ms from 300 µs. Two things that are not headroom used up most of the band of 1% of IA (0.42 nA at slow).

- The reference sat on the wake-up's tail. At slow the former netlist's output was still 0.09 nA above its settled value at 300 µs, so its band reached 60 mV lower, and the new netlist, which settles sooner, had no such offset.
- The ramp's slope coupled into the output path. The output stepped up by 0.18 nA within 50 µs of the ramp's start and then stayed flat down to 2.84 V.

With the reference taken at 400 to 450 µs and the same fast ramp, both netlists gave 2.704 V (hand runs of the run folder, slow, extracted core).

## Fix

The bench holds 3.0 V until 450 µs, takes its reference from 400 to 450 µs, and ramps vdd down by 0.6 V in 2.4 ms. The slow corner then gives 2.518 V (`signoff sim signoff/lerlogfilter.toml headroom --corner slow`, extracted core). The run costs about 45 CPU seconds more, because the deck is 1.55 ms longer without the clock.
