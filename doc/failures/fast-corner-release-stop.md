# Whole-channel runs stop at the fast corner after the release

## Symptom

In the clean-clone sign-off run of the netlist with the drawn core and the one-unit vbnc replica, the channel, tones, dcgain, thd and stress decks at the fast corner stopped with "timestep too small" at 2.674 us, 0.67 us after pd was released, naming Q1 of lf_bias. The wake decks at the fast corner ran through.

## Cause

A hand run of the fast dcgain deck of that netlist with every node saved shows lf_bias in power-down at the stop, with en low, c1 and vb held at vss by their clamps, and no node of lf_bias moving. The stop falls on the edge of the Schmitt trigger that releases rst_b in lf_dsw: its output r_n had just begun to fall. From a 64 ns step the step was cut to 6e-18 s without Newton's method converging, and the element that failed the convergence test was the first npn13G2 of lf_bias, which carries no current in power-down. The sign-off options then set abstol to 1e-14 A, so the current test of each HBT asked for 10 fA. The same deck with abstol at its default of 1e-12 A ran through and gave 0.049 dB, and a 1 us step limit with 1e-14 A stopped at the same instant (hand runs of the run folder of `signoff sim signoff/lerlogfilter.toml dcgain --corner fast`, extracted core).

## Why the convergence test fails

ngspice's convergence test of a VBIC instance compares the linear prediction of each of its currents with the evaluated current, including the currents through its internal collector and base resistors. For the npn13G2 these are 22 to 82 Ohm, so the test asks the voltage across them to move by less than abstol times that resistance between Newton iterations: 0.2 pV at 1e-14 A and 22 pV at 1e-12 A. An HBT in power-down carries no current, so the relative part of the tolerance is nil, and abstol alone decides. At an event that takes many Newton iterations across the whole matrix, such as the regenerative edge of a Schmitt trigger, these sub-picovolt changes on the internal nodes of idle HBTs were enough to fail the test at every step size.

Hand runs of run folders that stopped showed that the stops move rather than vanish: with abstol at 1e-12 A, a run of the typical wake deck with Cz a quarter of its area stopped at 2.8 us and ran through with abstol 1e-10 A, with gmin at 1e-15 S, with the trapezoidal method or without KLU; the fast dcgain deck with the boost-drain capacitor stopped at 2.674 us with gmin at 1e-15 S and ran through with abstol 1e-11 A; and a typical tones deck with Cz a quarter of its area stopped at 61.2 us with abstol at 1e-11 and 1e-12 A and ran through with 1e-13 A or without KLU.

## Fix

The sign-off options use the default abstol of 1e-12 A. With it, `signoff sim` of channel, tones, thd, stress and dcgain at the fast corner ran through: channel 16.8 dB, f3db 10.05 kHz, thd -42.6 dBc, vce_max 0.95 V, dcgain 0.049 dB (extracted core, before the change of C1's fixed part). The floquet deck keeps its own tighter tolerances.

This is a workaround, not a cure: which run stops at such an event still moves with small changes of the netlist, as the runs above show. Three tones and four dcgain mismatch samples and the wake_pd_again runs at slow and fast stopped in the next sign-off run, each on the cases listed under pending rows.

Three decks set their own abstol on top of the sign-off options, each because a run of it stopped at such an event with 1e-12 A: seqblock keeps 1e-14 A (its slow and fast runs stopped on clk at 12.15 us), and supply and wake_vdd_first use 1e-11 A (supply stopped at 2.91 us at typical, wake_vdd_first at 36.3 us at slow, both at the release of rst_b). These are special cases on the shared options, not a fix of the mechanism; a cure would have to keep the idle HBTs' convergence test from failing on sub-picovolt changes, which was not found.

## With the lift bias

With 2·I0 into the lifted node of lf_core, every whole-channel deck at the fast corner stopped at 2.674 µs with abstol at 1e-12 A (channel, tones, dcgain, thd and stress), again naming Q1 of lf_bias. ngspice names the first instance in its list whose test fails, so the name does not single out that device. The option sets tried are listed in the following table, each on the decks of `signoff sim` or `signoff run` (extracted core).

| Options | Result |
|---|---|
| abstol 1e-12 A | every whole-channel deck at fast stopped at 2.674 µs |
| abstol 1e-11 A | thd and tones at fast stopped at 37.25 µs, after boost fell; wake at fast at 2.684 µs |
| abstol 1e-12 A, cshunt 1e-18 F | every whole-channel deck at fast ran to its end; the thd deck at the crossing fast_cold_low (ff and bcs, 0 °C, 2.7 V) stopped at 37.29 µs, when pre rose |
| abstol 1e-12 A, gmin 1e-15 S, cshunt 1e-18 F | the fast decks and fast_cold_low ran through; the model bench's sink and divider ratios moved and the model missed its row at slow (7.0%); the wake_vdd_first deck at typical stopped at 35.8 µs |
| abstol 1e-12 A, cshunt 1e-16 F | the Floquet fit at fast found its difference under the floor in five of nine phases; the typical wake deck had not finished after 45 minutes; wake_vdd_first and wake_vddd_first at fast stopped at 94.2 µs |

Hand runs of single stopped decks cut to 70 µs ran through with several other changes too (trapezoidal method, no KLU, abstol 1e-10 A), each of which stopped another deck in another run.

With abstol at 1e-12 A and cshunt at 1e-18 F, the sign-off options, `signoff run signoff/lerlogfilter.toml` ran every deck of a met row to its end. Three kinds of run still stopped, listed in the following table with what was done.

| Run | Stop | Change |
|---|---|---|
| thd at fast_cold_low (ff, bcs, 0 °C, 2.7 V), crossings | 37.29 µs, when pre rose | the thd deck's truncation tolerance from 7 to 4: it ran through, and then the run at fast_hot_low (70 °C, 2.7 V) stopped at the reset release, 2.681 µs. With 1, 2, 3, 5 and 7 that run went past 6 µs (hand runs of its folder). The deck now uses 2, with which both ran through and every crossing of the corner crossings datasheet, section 8, gave a figure. At fast_cold_low 1, 2 and 4 gave −46.621, −46.621 and −46.620 dBc. |
| wake_pd_again at typical and slow, sign-off | 20.10 and 20.17 µs, when pd rose again | abstol 1e-11 A in that deck, as in wake_vdd_first and supply. All three corners then ran through; at fast, which ran with both, the settling was 140.21 µs with either. |
| tones and dcgain, mismatch sample 1 at typical, sign-off | 2.03 µs, the pd release, on node vbpc | none. A hand run of the tones folder cut to 6 µs went past the stop with abstol 1e-11 A, with cshunt 1e-17 F and without cshunt, and so did the thd and wake_pd_again folders above. The decks keep the sign-off options, because a change to them reruns the 66 runs of both mismatch rows and moves where the next stop falls. Those two rows are pending, and the stop is named in their reasons. |
| tones at fast_cold_low, crossings | 37.29 µs, when pre rose | none in the deck, for the same reason; a hand run of its folder with a truncation tolerance of 2 ran through and gave 9.65 kHz. |

None of these is a cure: which run stops still moves with small changes of the netlist and of the options, and a changed option is judged by the runs it was tried on.

## Runs that stop now

In the clean-clone sign-off run of this netlist, whose extracted core has a substrate tie strip along Mz and 0.63 fF more from cz to vss than the netlist above, four runs stop on the convergence test, each 0.67 to 0.80 µs after a pd release. They are listed in the following table. Every other run of the sign-off ran to its end, sample 1 at typical among them.

| Run | Stop |
|---|---|
| tones and dcgain, mismatch sample 9 at typical | 2.802 µs, on node vbpc |
| wake at fast (rows wake and wake_input_path) | 2.674 µs, naming an HBT of lf_core |
| wake_pd_again at fast | 25.67 µs, after the second release, naming Q1 of lf_bias |

The wake and wake_pd_again decks at fast ran through on the netlist without the strip on the same machine (130.48 and 140.21 µs, `signoff sim` of each deck at fast), and stopped with it, with nothing else changed. A change of 0.63 fF on one node of the core is enough to move the stops, which is why the options above are not a cure. The same change let the tones run at the crossing fast_cold_low, which had stopped at 37.29 µs, run to its end (9.65 kHz, `make crossings-tones`), and every tones and thd crossing of the corner crossings datasheet, sections 7 and 8, ran through. The rows of these runs were already missed at another corner and stand on the pending list.
