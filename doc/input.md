# lf_in: regulated input

## 1 Design

The pin is the source of a common-gate NMOS, Mcg, whose drain current passes an input mirror into the core. Ma senses the pin with its gate and holds it at its own gate-source voltage at I0/2, which the ireg source of lf_src supplies, and its drain drives the gate of Mcg. Cc (3.75 pF) on that node is the dominant pole of the loop, below the pole at the pin. The pin also carries an IA sink, so by KCL the current into the core is IA + V/R − iin, where V/R is the share of the source's 100 MΩ. The regulation is the subcircuit lf_in_reg, and lf_in ties the gate of Mcg to ireg.

While boost is high, a follower Mbu lifts ireg with the boost current of Mbi, a long PMOS with its gate on boost_b. That current is about 0.8 to 1.4 µA over the corners and does not depend on vbp, so it flows from the first cycle of the bias phase. As ireg rises, Mcg lifts the pin. Mbr, a copy of Ma at four times its width with its gate on the pin, is compared with one I0 from vbp. It turns the follower off when the pin is within about 25 mV of its regulated level, at half the current density of Ma. The regulation then settles the rest on I0/2 alone, so the boost path is already off when boost falls, and both states share one operating point. The reference I0 is switched at its gate, and Mbi is off at its gate, so after the bias phase the boost path draws no current.

In power-down the pin and ireg are held at vss, and the comparator output at vdd. Without the pin clamp the source charges the pin to about 2.5 V, and it takes some 60 µs to come down.

While boost is low and en high, Mbk and Mbke hold bd, the drain of Mbi, at vdd. Left open, bd was lifted to as much as 6.5 V through the gate of Mbi when boost fell, and two mismatch samples of the whole channel stopped there, as the note on the floating boost drain describes. Mbke opens that path in power-down, where Mbu conducts into the clamped ireg. The clamp acts only once boost is low, so a nanosecond fall of boost still put part of Mbi's channel charge onto bd, which reached 4.6 V at the fast corner when pd was asserted in the bias phase and the transient stopped there. Cbd, about 1 pF from bd to vdd, divides that step to about 0.4 V (doc/failures/boost-drain-kick.md).

The boost edge of lf_bias now drives a small switch and no longer the gate of its long current limiter, whose channel charge moved I0 by 14% when boost fell.

## 2 Ports

The ports of lf_in are listed in the following table.

| Port | Function |
|---|---|
| vdd, vss | supply |
| iin | input pin, held near 0.5 V |
| ia | IA from lf_src |
| ireg | I0/2 from lf_src, the gate drive of Mcg |
| core_in | IA + V/R − iin into the core |
| en, en_b | enable from the level shifter |
| boost, boost_b | bias phase from the level shifter, low in an enabled section without a wake-up |
| vbp | PMOS source bias of lf_bias, for the comparator's I0 |

The subcircuit lf_in_reg has the same ports with gate, the gate of Mcg, after ireg. ireg is then the driving side of the loop (Ma, Cc, the ireg source and the follower) and gate the driven side. The loops bench opens the loop there.

## 3 Wake-up

The figures below come from the block bench benches/blocks/input.sp (schematic), with lf_bias, lf_src, lf_in and the core input load of the next-stage model. The input is 0.5·I0 DC from 100 MΩ and 1 pF, en and boost rise after a power-down state, and boost falls 32 µs later. Errors are taken against the final value, steps as the largest excursion in the 20 µs after boost falls. The table lists them at the three corners.

| Figure | Typical | Slow | Fast |
|---|---|---|---|
| ireg, final (V) | 1.124 | 1.289 | 0.914 |
| ireg error at the end of the bias phase (%) | 0.023 | 0.055 | 0.010 |
| core input current, final (nA) | 29.93 | 26.37 | 35.67 |
| core input current error at the end of the bias phase (%) | 0.15 | 0.04 | 0.07 |
| step of ireg after boost falls (%) | 0.02 | 0.05 | 0.02 |
| step of the core input current after boost falls (%) | 0.41 | 0.54 | 0.42 |
| step of I0 after boost falls, from 0.1 µs (%) | 0.05 | 0.09 | 0.07 |
| lf_in supply current, enabled (nA) | 59.9 | 52.8 | 71.4 |
| of which the boost path (nA) | 0.08 | 0.09 | 0.09 |
| lf_in supply current, power-down (nA) | 0.13 | 0.11 | 0.18 |
| lf_in mean supply current in the bias phase (µA) | 0.26 | 0.26 | 0.24 |
| lf_bias, lf_src and lf_in, enabled (µA) | 0.894 | 0.745 | 1.126 |
| CPU time (s) | 5.9 | 6.9 | 6.2 |

The boost path figure is the supply current of lf_in less its two mirror branches, so it also holds the mirror's error. lf_in stays within its 0.2 µA share of the current budget. The follower turns off 6.7, 12.7 and 4.6 µs after en at the typical, slow and fast corners, and the lf_in supply current peaks at 1.2, 0.7 and 1.5 µA while the pin is lifted. ireg overshoots its final value by up to 150 mV (fast), because Mcg needs extra gate voltage to slew the pin, and the regulation removes it well before the bias phase ends. In the same bench with the first cut of lf_in (a scratch run), ireg and the core input current were still zero at the end of the bias phase at the typical and slow corners.

The same bench was also run outside the three corners. The results are listed in the following table.

| Case | ireg error (%) | core current error (%) | core current step (%) |
|---|---|---|---|
| slow, input 0 | 0.04 | 0.31 | 0.47 |
| slow, input 0.8·I0 | 0.74 | 5.5 | 4.8 |
| ff, 70 °C, 2.7 V | 0.31 | 1.9 | 1.8 |
| ss, 0 °C, 3.6 V | 0.56 | 2.0 | 3.1 |

With a 0.8·I0 input, Mcg carries only about 14 nA, so the pin's pole is slower and the core current is still settling when boost falls. At ss, 0 °C and 3.6 V, I0 itself dips 20% below its final value 22 µs after en and is still 1% low at the end of the bias phase, and the input path follows it.

## 4 Regulation loop

The loop gain was taken by Tian's double injection at the gate of Mcg, in a scratch AC deck with lf_bias, lf_src, lf_in_reg and the core input load, boost low. The table lists the phase margin with and without the boost path for DC inputs of 0, 0.5·I0 and 0.8·I0, the last being the trough of an 80% tone.

| Corner | Input | Crossover (kHz) | Margin without boost path (°) | Margin (°) |
|---|---|---|---|---|
| typical | 0 | 23.2 | 85.8 | 85.6 |
| typical | 0.5·I0 | 22.9 | 82.5 | 82.1 |
| typical | 0.8·I0 | 22.1 | 75.9 | 75.2 |
| slow | 0 | 19.4 | 86.3 | 86.1 |
| slow | 0.5·I0 | 19.2 | 83.5 | 83.2 |
| slow | 0.8·I0 | 18.7 | 78.3 | 77.7 |
| fast | 0 | 27.9 | 85.3 | 85.0 |
| fast | 0.5·I0 | 27.4 | 81.4 | 80.9 |
| fast | 0.8·I0 | 26.1 | 73.1 | 72.2 |

The loop gain at 1 Hz is 50 to 51 dB at every corner. The replica Mbr on the pin costs at most 0.9°. The input, core and output with bench bias currents (benches/blocks/core.sp, schematic, typical) give a THD of 0.694% at 1 kHz and 80% modulation, against 0.693% with the first cut, and a DC gain of 1.006 with both.

## 5 Open points

Mismatch was not run. The follower's threshold lies about 25 mV below the regulated pin level, which covers several sigma of the offset between Mbr and Ma, and an offset in the comparator only moves the point where the regulation takes over. The whole-channel wake bench has not been run with this input.
