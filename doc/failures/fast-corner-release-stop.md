# Whole-channel runs stop at the fast corner after the release

## Symptom

In the clean-clone sign-off run of the netlist with the drawn core and the one-unit vbnc replica, the channel, tones, dcgain, thd and stress decks at the fast corner stopped with "timestep too small" at 2.674 us, 0.67 us after pd was released, naming Q1 of lf_bias. The wake decks at the fast corner ran through. The same run missed the wake_iso_ripple row at the slow corner by 1.0037% against 1%, a row met before the core was drawn.

## Cause

Not found. A hand run of the fast channel deck with every node saved shows lf_bias still in power-down at the stop, with en low and every bias node at its rail, while vdd_s rises. No node of lf_bias moves. The same decks ran through at the fast corner with the two-unit replica (thd -42.7 dBc), which points at a numerical event that moves with small changes of the netlist rather than at a floating node. The shifter and reset nodes that move fastest in the last points before the stop are r and the Schmitt trigger of lf_dsw's reset release, so the stop falls on the edge of rst_b. A hand run of the same fast channel deck with the maximum step at 0.5 us in place of 1 us ran past the stop without an error for four minutes before it was ended, so the stop depends on the step limit. The ripple miss was not analysed.

## Fix

None yet. Both stand as failures of the last sign-off run.
