# Floating boost node stopped the start-up bench

## Symptom

After the boost edge of lf_bias moved to its small switch (see "Falling boost edge kicked the bias"), the startup bench stopped with "timestep too small" at the typical corner, naming Q1 of lf_bias. The forced reference run ran through (I0 = 50.11 nA), and the run that releases en with vdd up stopped at 8.16 µs, 3.16 µs after en (schematic, `signoff sim signoff/lerlogfilter.toml startup --corner typical`, netlist before this fix).

## Cause

The boost branch was nk, then the long limiter XMb (0.3/300 µm, gate en), then the node nb, then the small switch XMbe (gate boost) to vss. The bench holds boost low, so nb had only the junctions of two small devices and sat at the far end of the 300 µm channel from nk. In the quasi-static model a share of the charge of that 90 µm² channel moves with nb, whose own capacitance is that of two small junctions. As the detector released the start-up pull from 7.8 µs, nk fell from 1.88 to 1.79 V while nb rose from 2.06 to 2.14 V against it, although XMb had 3.3 V on its gate, and the step size then collapsed. The figures come from a hand run of the same deck with the internal nodes saved.

## Fix

XMbe now sits above XMb. boost still drives only the small switch, and the long device, gate on en, has its source on vss. While boost is low, XMb holds nb at vss, and nb only follows nk through the switch while boost is high. The operating point is unchanged at every corner, and the step of I0 when boost falls stays below 0.1%. The following table lists the figures before and after the change, all from schematic runs.

| Figure | Corner | Before | After | Run |
|---|---|---|---|---|
| I0 (nA) | typical, slow, fast | 50.1055, 41.5661, 63.4558 | 50.1055, 41.5661, 63.4558 | lf_bias block bench, 130 µs |
| vbp, vbpc, vbnc (V) | typical | 2.2167, 2.0775, 2.0157 | 2.2167, 2.0775, 2.0157 | as above |
| vbp, vbpc, vbnc (V) | slow | 1.5879, 1.4714, 2.0341 | 1.5879, 1.4714, 2.0341 | as above |
| vbp, vbpc, vbnc (V) | fast | 2.5319, 2.3541, 1.9946 | 2.5319, 2.3541, 1.9946 | as above |
| settling of I0 to 1% after en, with boost (µs) | typical, slow, fast | 16.12, 28.59, 27.10 | 16.12, 28.59, 27.10 | as above |
| settling of I0 to 1% after en, without boost (µs) | typical, slow, fast | 16.36, 32.08, 27.15 | 16.88, 31.48, 27.28 | as above |
| settling of I0 to 1% after en, 10 ns edges (µs) | typical, slow, fast | 15.29, 23.77, 9.63 | 15.62, 24.06, 9.60 | lf_in block bench |
| step of I0 after boost falls (%) | typical, slow, fast | 0.047, 0.088, 0.073 | 0.047, 0.088, 0.073 | lf_in block bench |
| whole-channel wake-up settling (µs) | typical, fast | 138.34, 152.90 | 138.33, 152.91 | wake bench |

The lf_bias block bench ran with the sign-off options, its power-down moved to 120 µs and its end to 130 µs, and its settling is read against the mean of I0 from 110 to 119 µs. The lf_in block bench settling is read against its final I0 and ends where boost falls. The wake figures before the change come from the sign-off run folders of the wake bench with the two lines of the old boost branch put back. The startup row is now met at the three corners, with ratios of 0.999999 to 1 at typical, 0.999255 to 1 at slow and 1 at fast, and 35, 44 and 35 CPU s a run (schematic, `signoff sim signoff/lerlogfilter.toml startup --corner X`).

## Remaining point

At the en edge the long devices XMske and XMb still lift nk to between 12 and 18 V, and nb to as much as 25 V, for about the length of the edge, in the lf_bias and lf_in block benches. The quasi-static charge of their channels then moves into nodes with almost no capacitance. Before the change nk rose to as much as 26 V in the same runs. A version with small switches on en and the long limiters' gates on vdd kept nk below 3 V, but in the lf_in block bench it settled 0.4 to 0.9 µs later than before (15.93, 24.70 and 10.03 µs), so it was not taken.

With the macro's level shifter driving en and en_b, the startup bench also stopped at the slow and fast corners while vdd ramped (at 0.86 and 0.59 µs). At the slow corner the leak chain nodes c1 to c15 of the shifter, which have no capacitance of their own, jumped by up to 0.6 V between time points before the stop. With a capacitor on each chain node, in a scratch copy of the netlist, both corners ran through. The bench therefore drives en and en_b through 1 kΩ.
