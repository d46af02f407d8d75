# lf_pre: precharge followers

## 1 Design

Two followers copy the core nodes n_c1 and n_c2 onto the switched parts of C1 and C2 while pre is high, so that the isolation switches of lf_core close on capacitors that already sit at their operating point. Each follower is a single-stage OTA in unity gain: a 20/4 µm PMOS pair, whose tail carries 5 µA from vbp through a switch, over a 4/4 µm NMOS mirror. The pair is PMOS because the core nodes sit about 0.5 V above vss.

A follower reaches its switched part through a small NMOS switch, Sout. A delay inside lf_pre, a starved inverter into a 0.25 pF MIM, orders the edges. At the start of the precharge the tail turns on first and Sout closes 0.25 to 0.40 µs later. At the end Sout opens first and the tail turns off 0.22 to 0.34 µs later, after which the mirror gate and the feedback gate are clamped to vss. So the capacitor is not connected while its follower switches on or off. lf_pre draws no current while pre is low.

The follower is the subcircuit lf_pre_follower. Its output is split into out, the drains, and fb, the feedback gate with Sout, which lf_pre ties together and the loops bench opens.

## 2 Ports

The ports of lf_pre are listed in the following table.

| Port | Function |
|---|---|
| vdd, vss | supply |
| vbp | tail bias from lf_bias |
| pre_b | precharge, low while the followers run |
| n_c1, n_c2 | core nodes, follower inputs |
| c1_top, c2_top | switched parts of C1 and C2, follower outputs |

## 3 Figures

The figures below come from schematic simulations. The offset is the output less the input with the follower settled, and the mismatch run draws the kit's MOS mismatch at the slow corner (ss, wcs, 0 °C, 2.7 V) with the inputs at their precharge levels (n_c1 0.560 V, n_c2 0.564 V) and swept from 0.50 to 0.70 V. The node-model bench holds each core node at its settled voltage behind 500 kΩ with its fixed capacitor part, and releases iso 1 µs after pre falls.

| Figure | Follower 1 | Follower 2 | Run |
|---|---|---|---|
| offset mean, slow, operating point (mV) | 1.16 | 0.91 | benches/blocks/pre.sp, 100 samples, seeds 1 to 100 |
| offset sigma, slow, operating point (mV) | 2.04 | 2.19 | as above |
| offset three sigma, slow, operating point (mV) | 6.12 | 6.56 | as above |
| offset mean at 0.50 and 0.70 V input (mV) | 1.46, 0.58 | 1.22, 0.35 | as above |
| offset without mismatch, typical, slow, fast (mV) | 1.43, 1.16, 1.79 | 1.43, 1.16, 1.79 | benches/blocks/pre_switch.sp at each corner |
| change of the switched part at turn-off, typical, slow, fast (mV) | −0.25, −0.15, −0.34 | −0.07, −0.04, −0.09 | as above |
| change of the core node at turn-off, typical, slow, fast (mV) | −7.6, −8.5, −8.0 | −8.3, −7.0, −10.5 | as above |
| C2 part at 90% of its node, after pre rises, typical, slow, fast (µs) | | 4.3, 5.8, 3.3 | as above |
| phase margin, typical, slow, fast (°) | 116.3, 116.7, 116.7 | 120.9, 121.3, 121.5 | `signoff sim signoff/lerlogfilter.toml loops` |
| loop crossover, typical, slow, fast (kHz) | 734, 644, 845 | 325, 271, 392 | as above |

The phase margin exceeds 90° because the follower's loop also closes through Sout, the switched part, lift and the core back to its own input, which adds a zero near the crossover.

## 4 Open points

The offset does not meet the 0.6 mV at three sigma that the wake-up budget allows each follower. The mirror's threshold mismatch reaches the input almost in full, and the mean comes from the unequal drain voltages of the two halves. A 250/12 µm pair in its own well with a 48/96 µm mirror reaches 0.50 mV for the mean plus three sigma, but its gates move several pC through the core node whenever the tail switches, and the core node cannot return that charge during the precharge. The failure note on the follower offset gives the figures. A follower of that size needs a change of the wake-up architecture, so the first-cut sizes stay.

The switched-part errors at turn-off fell from 5.7 to 10.8 mV to below 0.35 mV with Sout, as the failure note on the followers' turn-off describes, while the core node now moves by 7 to 11 mV. The node model holds the core node stiffer than the core does, so the wake bench on the whole channel is the figure that counts.
