# Whole-channel runs over the CPU budget

## Symptom

Every whole-channel transient at the typical corner takes 130 to 250 CPU seconds on one thread, against 120 s for a bench (schematic, `signoff sim signoff/lerlogfilter.toml BENCH --corner typical`, times in the README).

## Cause

The wake-up alone takes about 2,700 time points. The 68 clock cycles that count it each cost about 35 points, because every edge of the clock is a breakpoint after which the step restarts small. The deck holds about 1,500 npn13G2 instances in the macro and its load, about 16,000 equations, and a Newton iteration costs about 13 ms at about three iterations a point.

## Fix

Partly done. The clock stops at its source after 68 cycles, the sequencer is the cosim view in every transient bench except pdown, the decks start from the power-down operating point instead of a supply ramp, the clock edges are 50 ns, KLU is on, and `set xtrtol=7` keeps the transient tolerance that d_cosim would cut to 1. The cells view of the sequencer stays out of the whole-channel decks. The budget is still missed by up to a factor of two, and the next steps are fewer time points per clock cycle or a cheaper junction array in the load.

With the whole-channel runs at the slow corner now reaching their end, all but wake_vddd_first, `signoff run signoff/lerlogfilter.toml` took 54 minutes of wall time and 314 CPU minutes on 8 cores in a working tree while other runs shared the machine, and a clean-clone `.ci/run` took 38 minutes, against the aim of 30 minutes for the whole CI. The tones and dcgain benches, 33 runs each with their mismatch samples, took about 40 of those minutes.

With the sign-off options at the default abstol of 1e-12 A in place of 1e-14 A, the clean-clone `.ci/run` of the netlist with the extracted core took 27.9 minutes of wall time and 194 CPU minutes on 8 cores, within the aim of 30 minutes. Measured as the time between the start and the end of each run's log while eight runs shared the machine, the whole-channel transients took 93 to 141 s each. Over the budget of 120 s were channel (126 to 127 s), tones at typical and fast (122 to 124 s), thd at typical (124 s), wake_vdd_first (124 to 138 s), wake_vddd_first (130 to 141 s), wake_pd_again (164 to 175 s), floquet at typical (163 s) and seqblock (172 to 193 s).

## With the model, logic and flow benches

The model, dynrange, logic and flow benches, the four planted faults, the routed cells view of the sequencer and the flow itself were added to CI. Three changes paid for part of them. The model and dynrange benches run the enabled analog channel without the sequencer, the shifters and lf_dsw (model/channel.spice), whose operating point takes about 10 s where the ready-view macro takes about 50 s, with the same cutoff and noise to four digits. Their block figures come from one .ac run, because every .ac or .op in ngspice solves its own operating point again. The dcgain deck reads two levels instead of three and stops at 550 µs instead of 700 µs, which saved little, because about 80% of every whole-channel run is the clocked wake-up (about 22 time points a clock cycle in a hand run of the slow dcgain deck). A clock from a B-source with smooth edges and no breakpoints cut the wake-up to 723 time points, but the solver then stepped over the clock edges, so the clock stays a PULSE source.

Four clean-clone runs of `.ci/run` on the same machine took 206, 214, 230 and 220 CPU minutes and 33.5 to 34.2 minutes of wall time on 8 cores (the first overlapped a stray sign-off run, the third ran the two configurations side by side), against an aim of 30 minutes and a cap of 200 CPU minutes. The same tones runs took 3,730 s in one run and 4,526 s in another, so the CPU time of a whole run varies by about 10% with the machine's load. The cap is missed. The ready-view benches (noise, floquet) spend most of their time in gmin stepping. Nodesets of all 4,118 nodes of the converged point still ended in gmin stepping, with 2,114 iterations against 2,095 from the fitted nodesets (hand run of the noise deck at typical), so better nodesets do not shorten them. The remaining lever is fewer time points per clock cycle in the wake-up, which every whole-channel run and the 60 mismatch runs pay.

## With the lift bias

The clean-clone `.ci/run` of the netlist with the lift bias and the thd_slow_hot row took 42.1 minutes of wall time and 275 CPU minutes on 8 cores (16,407 s user and 74 s system), against 220 before. The times of each run are in the README. The new row adds one thd run (184 s), and the thd deck now runs with a truncation tolerance of 2, which cost about 13% more than 4 in hand runs at fast_cold_low (366 against 325 CPU s); the three-period THD saves about 40 s a run. Every other run took longer as well, including seqblock (323 s at typical against 248 s), whose circuits the change does not touch, and the mismatch samples (136 s a run against 119 s). Hand runs of the seqblock and floquet decks at typical on this machine, four at a time, took 267 and 194 CPU s with cshunt and 301 and 182 s without it, so cshunt does not explain the rise, and this machine runs the unchanged seqblock deck slower than the earlier one did under a heavier load. How much of the rise the netlist carries was not measured apart from the machine. The cap is missed by 75 CPU minutes; the next lever is still the wake-up's time points per clock cycle, which every whole-channel run and the 60 mismatch runs pay.

## With the substrate tie strip along Mz

The clean-clone `.ci/run` of the netlist with a substrate tie strip along Mz took 33.2 minutes of wall time and 211 CPU minutes on 8 cores (12,605 s user and 61 s system). That netlist differs from the one above by 0.63 fF from cz to vss. Its wake and wake_pd_again runs at fast stop 0.67 µs after a release (failure note on the fast-corner stops) and took 36 and 92 s against 116 and 168 s at typical, which saves about 160 s; the mismatch runs took 103 s a run against 136 s, and seqblock 248 s against 323 s, with circuits that did not change. Most of the drop from 275 CPU minutes is therefore the machine, not the netlist. The cap is missed by 11 CPU minutes, and the aim of 30 minutes by 3.2 minutes.
