# lf_bias and lf_src

## 1 Design

I0 comes from a ΔVBE cell of 16 npn13G2 instances (Q1) against 128 (Q2, diode) with a 265 kΩ rppd resistor in the emitter of Q2. Both reference branches are four lf_src units, so each carries 4·I0 and a unit of the same gate voltage carries I0. The unit is a 1.5/75 µm PMOS (112 µm², |VGS − VT| near 0.4 V) under a 4/1 µm cascode in weak inversion, and vbpc comes from a self-cascode replica of the main device's VDS.

The loop is driven both ways. A mirror of the Q1 side (Qg) sinks from vbp through an NMOS cascode, and a mirror of Q1 (Qh) sources into vbp through a 1:2 PMOS mirror. The driver takes 1/9 of one branch, so ΔVBE is nf·UT·ln 7.1 (53 mV) and R is 265 kΩ. The P1 branch ends in a stack of 2·VBE and 17 resistor segments equal to R, vst. vbnc, the gate of the core's collector cascodes, has a branch of its own, in which one I0 unit feeds a copy of one core cascode (40/0.5 µm, body on vss) over three junctions of 16 instances. vbnc therefore follows the core's three-junction stack over process and temperature, and each top collector of the core sits about 0.1 V above its base. At 2.7 V and 0 °C the unit leaves saturation, which only lowers vbnc by tens of millivolts.

A PMOS diode from vbp into vst leaves the zero-current state, and a current-ratio detector pulls vbp and vbpc down until the loop is near half its final current. While boost is high, about 0.3 µA is added to that pull. boost drives a small switch above the long device that sets this current, so that no channel charge of the long device reaches the pull when boost falls, and the long device holds the node between them at vss while boost is low. In power-down vbp goes to vdd and vbpc, vbnc, vst and the internal nodes go to vss, so the cascodes are already on when the mains turn on again.

## 2 Figures

The figures below come from the block bench benches/blocks/bias.sp (schematic, en 30 µs after the supply ramp, a 10 µs boost pulse, outputs held at 1.5 V, five extra units on vbp), run by hand with each corner's model sections, temperature and supply, with vbnc from its own branch. The settling column comes from the same bench before that branch was added, with vbnc taken from the P1 stack, and was not rerun. The table lists the figures at the three corners of the specification.

| Corner | I0 (nA) | lf_bias (µA) | lf_bias and lf_src (µA) | power-down (nA) | vbnc (V) | settling to 1% after en (µs) |
|---|---|---|---|---|---|---|
| typical | 49.98 | 0.556 | 0.881 | 0.006 | 2.288 | 18.3 |
| slow | 41.43 | 0.454 | 0.724 | 0.004 | 2.545 | 27.4 |
| fast | 63.35 | 0.704 | 1.116 | 0.144 | 1.891 | 29.5 |

At the typical corner I0 is 45.45, 49.98 and 57.15 nA at 0, 27 and 70 °C, against 45.48, 49.98 and 57.14 nA for an exact PTAT law. The PTAT loop, opened at vbp between its drivers and every gate on it, has a phase margin of 58.3° (typical), 56.6° (slow) and 60.1° (fast) at a crossover of 94 to 101 kHz, and the replica loop at vbpc 81.2° to 81.9° (loops bench, schematic, `signoff sim signoff/lerlogfilter.toml loops`).

## 3 Open points

Settling within 16 µs at the slow corner is not met (27.4 µs with boost), so the boost phase of the sequencer is too short there. With vdd ramping and en already high at the slow corner, I0 reaches 0.955 of its final value 50 µs after the start of the ramp. Mismatch, noise and the collector-emitter voltages during transients were not run on this block. From the kit's draws, I0 varies by about 1.4% for one sigma between samples, as the lf_core datasheet estimates in its section on mismatch.
