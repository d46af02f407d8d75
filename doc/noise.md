# Input-referred noise

## 1 Design

The noise row is taken from a .noise analysis of the whole channel. benches/noise.sp holds the sequencer in its ready view, so the operating point is the enabled macro, and drives the input pin from an AC current source beside the 100 MΩ source resistor, which is noiseless because its noise belongs to the source. The output current is read through the 0 V source in front of the next stage. ngspice refers the output noise to the input through the channel's own gain and integrates it from 100 Hz to 10 kHz. The operating point starts from the nodesets of benches/ready_nodesets.spice without KLU, since KLU breaks .noise, and the deck stops when en, iso, pre, IA or either I0 copy is not at its enabled value.

## 2 Figures

Every figure in this section comes from the schematic. Each corner was run by `signoff sim signoff/lerlogfilter.toml noise --corner CORNER --samples 0`, which runs the deck at 27 and 70 °C in parallel. The integrated input-referred noise is listed in the following table, against the specification's limit of 80 pA.

| Corner | 27 °C (pA) | 70 °C (pA) | CPU of both runs (s) |
|---------|-----------:|-----------:|---------------------:|
| typical |      106.6 |      112.0 |                   99 |
| slow    |      115.3 |      120.9 |                   63 |
| fast    |      100.7 |      106.0 |                  100 |

Every run misses the row, by 26% to 51%. These runs were made on the schematic before lf_core was drawn. The sign-off's figures on the extracted core are in the datasheet, section 5.1.

## 3 Contributions at typical and 27 °C

The contributions were taken from the typical run at 27 °C, repeated by hand with the per-source summary of the analysis switched on (`noise v(sense) Iin dec 20 100 10k 1`). ngspice then gives the integrated input-referred noise of every source, and the contributions of the devices of a group add in power. The group totals are listed in the following table. The sum of all groups is the run's total of 106.6 pA.

| Group | Devices | Noise (pA) | Share of power | Flicker share |
|---------------------------|-------------------------------------|-----------:|---------------:|--------------:|
| lf_core, loop 2 divider    | Qx, Qy, Qz, Q6                      |       53.8 |          25.5% |            0% |
| lf_core, loop 1            | Q1 to Q8, Qlift                     |       35.7 |          11.2% |            0% |
| lf_core, 2·I0 sink at c1   | Mnref, Mnc1a, Mnc1b                 |       52.2 |          24.0% |           18% |
| lf_core, I4 mirror         | Mp4d, Mp4o                          |       27.6 |           6.7% |            9% |
| lf_src, I0 copies          | Mn, Mq, Mf, Md                      |       49.5 |          21.5% |            2% |
| lf_src, IA copies          | Mi, Mo                              |       10.8 |           1.0% |            2% |
| lf_out                     | Mpd, Mpc, Mnd, Mns                  |       26.6 |           6.2% |           15% |
| lf_in                      | Mnad, Mnas, Mpd, Mpo, regulation    |       19.5 |           3.4% |           20% |
| lf_bias                    | reference, start-up, cascode bias   |        6.8 |           0.4% |            0% |
| next stage                 | load section                        |        0.1 |           0.0% |           28% |

The noise is white almost everywhere. The junction arrays give shot noise, and the MOS current sources give channel noise, so the flicker noise of the PMOS sources, which the noise budget of the lerlogfilter architecture (section 6) expected to dominate below 1 kHz, is a small part of the total.

The loop 2 divider is the largest single group. It forms I6 = 2·I0²/I4, so the shot noise of Qx, Qy and Qz enters the C2 node at twice its amplitude, 28.7 pA each at the input, and Q6 adds 20.9 pA. Its bias copy Mq (28.3 pA) and the I4 mirror add to the same node.

The 2·I0 sink at the C1 node is a 1:2 NMOS mirror fed by one lf_src unit (Mn). The mirror doubles the noise of its diode Mnref (42.6 pA) and of Mn (28.8 pA). The NMOS devices of the sink run at gm/ID = 10.2 /V, against 4.5 /V for the lf_src units, so each carries about twice the channel noise of a source unit at the same current.

The gm/ID values are those of the same deck's operating point at typical and 27 °C.

## 4 Estimates for the row

The changes below have not been simulated. Each estimate scales the contributions of section 3 with the current of the device or with its gm/ID, and the estimates add in power. The total at typical and 27 °C is 11,360 pA² (106.6 pA). The slow corner at 70 °C is 13% higher in amplitude, so the row holds everywhere only once typical at 27 °C is below about 70.5 pA (4,970 pA²). The estimates are listed in the following table, in which each total includes the rows above it.

| Change | Extra current | Saving (pA²) | Total after (pA) |
|---|---:|---:|---:|
| divider at twice the current: Qx and Qy on two I0 units, Qz on a 1:2 copy of I4, Q6 at 64 instances so that I6 = 2·I0²/I4 still holds | 100 nA | 1,820 | 97.7 |
| 2·I0 sink as a 1:1 mirror fed by two I0 units | 50 nA | 1,320 | 90.7 |
| NMOS and PMOS mirrors of lf_core, lf_in and lf_out at gm/ID near 5 /V instead of 9 to 10 /V, halving their channel noise | none | 1,460 | 82.2 |
| lf_src units at gm/ID near 3.5 /V instead of 4.5 /V | none | 370 | 79.9 |
| loop 2 without the divider, its I6 from a fixed 2·I0 sink like that of the C1 node | less | about 1,400 | about 71 |

The first four changes bring typical at 27 °C to about 80 pA, which leaves slow at 70 °C near 90 pA. The C1 node sits 0.50 V above vss at typical, so the sink at gm/ID 5 /V, whose saturation voltage would rise from 0.18 to about 0.35 V, may not fit at the slow corner. Only with a loop 2 without the divider does the estimate come near the 70.5 pA that the slow corner needs, and then without margin. With the 150 nA of the first two changes the enabled current rises from 1.21 to about 1.36 µA, inside the 2.5 µA limit.
