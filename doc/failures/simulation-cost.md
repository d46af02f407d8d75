# Whole-channel runs over the CPU budget

## Symptom

Every whole-channel transient at the typical corner takes 130 to 250 CPU seconds on one thread, against 120 s for a bench (schematic, `signoff sim signoff/lerlogfilter.toml BENCH --corner typical`, times in the README).

## Cause

The wake-up alone takes about 2,700 time points. The 68 clock cycles that count it each cost about 35 points, because every edge of the clock is a breakpoint after which the step restarts small. The deck holds about 1,500 npn13G2 instances in the macro and its load, about 16,000 equations, and a Newton iteration costs about 13 ms at about three iterations a point.

## Fix

Partly done. The clock stops at its source after 68 cycles, the sequencer is the cosim view in every transient bench except pdown, the decks start from the power-down operating point instead of a supply ramp, the clock edges are 50 ns, KLU is on, and `set xtrtol=7` keeps the transient tolerance that d_cosim would cut to 1. The cells view of the sequencer stays out of the whole-channel decks. The budget is still missed by up to a factor of two, and the next steps are fewer time points per clock cycle or a cheaper junction array in the load.

With the whole-channel runs at the slow corner now reaching their end, all but wake_vddd_first, `signoff run signoff/lerlogfilter.toml` took 54 minutes of wall time and 314 CPU minutes on 8 cores in a working tree while other runs shared the machine, and a clean-clone `.ci/run` took 38 minutes, against the aim of 30 minutes for the whole CI. The tones and dcgain benches, 33 runs each with their mismatch samples, took about 40 of those minutes.

With the sign-off options at the default abstol of 1e-12 A in place of 1e-14 A, the clean-clone `.ci/run` of the netlist with the extracted core took 27.9 minutes of wall time and 194 CPU minutes on 8 cores, within the aim of 30 minutes. Measured as the time between the start and the end of each run's log while eight runs shared the machine, the whole-channel transients took 93 to 141 s each. Over the budget of 120 s were channel (126 to 127 s), tones at typical and fast (122 to 124 s), thd at typical (124 s), wake_vdd_first (124 to 138 s), wake_vddd_first (130 to 141 s), wake_pd_again (164 to 175 s), floquet at typical (163 s) and seqblock (172 to 193 s).
