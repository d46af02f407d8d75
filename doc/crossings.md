# Corner crossings

## 1 Runs

The three corners of the specification move process, passives, temperature and supply together. The crossings below take the other combinations that the specification's ranges allow (supply 2.7 to 3.6 V, 0 to 70 °C), so that a block that only works where its corners happen to help each other is found. The block decks of sections 2 to 6 simulate schematics only. The sign-off benches of sections 7 and 8 simulate the schematics with lf_core from its extracted layout. No figure comes from the model.

The corners are listed in the following table. The first three are the specification's, and the others are defined in flow/crossings.toml, which sits outside signoff/ so that CI does not run it.

| Corner            | MOS | res, cap | HBT | Temperature (°C) | vdd (V) | vdd_d (V) |
|-------------------|-----|----------|-----|-----------------:|--------:|----------:|
| typical           | tt  | typ      | typ |               27 |     3.3 |      1.20 |
| slow              | ss  | wcs      | wcs |                0 |     2.7 |      1.08 |
| fast              | ff  | bcs      | bcs |               70 |     3.6 |      1.32 |
| slow_cold_high    | ss  | wcs      | wcs |                0 |     3.6 |      1.08 |
| fast_hot_low      | ff  | bcs      | bcs |               70 |     2.7 |      1.08 |
| passive_slow      | ff  | wcs      | bcs |               27 |     3.3 |      1.20 |
| passive_fast      | ss  | bcs      | wcs |               27 |     3.3 |      1.20 |
| passive_slow_hot  | ff  | wcs      | bcs |               70 |     3.6 |      1.32 |
| passive_fast_cold | ss  | bcs      | wcs |                0 |     2.7 |      1.08 |
| typical_cold_low  | tt  | typ      | typ |                0 |     2.7 |      1.08 |
| typical_cold_high | tt  | typ      | typ |                0 |     3.6 |      1.32 |
| typical_hot_low   | tt  | typ      | typ |               70 |     2.7 |      1.08 |
| typical_hot_high  | tt  | typ      | typ |               70 |     3.6 |      1.32 |
| slow_hot_low      | ss  | wcs      | wcs |               70 |     2.7 |      1.08 |
| slow_hot_high     | ss  | wcs      | wcs |               70 |     3.6 |      1.32 |
| fast_cold_low     | ff  | bcs      | bcs |                0 |     2.7 |      1.08 |
| fast_cold_high    | ff  | bcs      | bcs |                0 |     3.6 |      1.32 |

slow_cold_high keeps vdd_d at 1.08 V, because a low vdd_d under a high vdd is the widest step for the level shifters. passive_slow_hot and passive_fast_cold put the passive crossings at the ends of the ranges. The last eight corners, with slow_cold_high, fast_hot_low and the slow and fast corners, give each end of supply and temperature for the typical, slow and fast process and passives.

The commands are listed in the following table. Each block deck of benches/blocks/ runs at every corner, the sign-off benches only at the corners named.

| Command | Runs | Results |
|---|---|---|
| `make -j2 crossings` | bias.sp, input.sp, core.sp, pre_switch.sp and lshift.sp at all nine corners, through `tclsh flow/crossings.tcl run CORNER BENCH` | build/crossings/CORNER/BENCH/figures.txt, and the table build/crossings/table.md |
| `make crossings-seqblock CROSSING_CORNERS="slow_cold_high fast_hot_low"` | `signoff sim flow/crossings.toml seqblock --corner CORNER --samples 0` | build/crossings/CORNER/seqblock/sim.log |
| `make crossings-tones CROSSING_CORNERS="..."` | `signoff sim flow/crossings.toml tones --corner CORNER --samples 0` | build/crossings/CORNER/tones/sim.log |
| `make crossings-thd CROSSING_CORNERS="..."` | `signoff sim flow/crossings.toml thd --corner CORNER --samples 0`, which also runs the corner at 70 °C for the thd_slow_hot row | build/crossings/CORNER/thd/sim.log |

The runner copies each hand deck with the corner's model sections, temperature and supplies substituted and stops if any of those lines is missing or doubled. The input and core decks take I0 and vbnc from the bias deck of the same corner, and the precharge deck holds the core nodes at 0.56, 0.50 and 0.45 V at 0, 27 and 70 °C, the levels its own header gives for the three corners. The figures of the three specification corners in sections 2 to 6 come from the same command, so they may differ slightly from the block datasheets, which were run on earlier netlists.

The block decks of sections 2 to 6 ran on an earlier netlist, before vbnc, the gate of the core's collector cascodes, got its own replica branch in lf_bias, before the capacitors on that block's start-up nodes, and before lf_src fed 2·I0 into the lifted node of lf_core with smaller capacitor units. Those changes move vbnc, the core's collector voltages and the cutoff, so those figures stand for the earlier netlist and were not rerun. The sequencer block, tones and thd benches of sections 7 and 8 ran on this netlist. The whole-channel wake and dcgain benches were not run at the crossings.

## 2 Bias (lf_bias with lf_src)

The bias deck's figures are listed in the following table. Settling is the last entry of I0 into a band of 1% about its value 1 µs before en falls, counted from en, with the 10 µs boost pulse of the deck.

| Figure                                   | typical |  slow |  fast | slow_cold_high | fast_hot_low | passive_slow | passive_fast | passive_slow_hot | passive_fast_cold |
|------------------------------------------|--------:|------:|------:|---------------:|-------------:|-------------:|-------------:|-----------------:|------------------:|
| I0 (nA)                                  |   50.11 | 41.57 | 63.46 |          41.56 |        63.46 |        45.49 |        55.81 |            51.96 |             50.75 |
| I0 settling to 1% after en (µs)          |    17.1 |  29.4 |  12.7 |           31.6 |         26.2 |         21.1 |         18.2 |             14.8 |              28.0 |
| lf_bias current (µA)                     |   0.508 | 0.422 | 0.642 |          0.422 |        0.642 |        0.461 |        0.565 |            0.526 |             0.515 |
| lf_bias and lf_src current (µA)          |   0.834 | 0.692 | 1.055 |          0.692 |        1.055 |        0.757 |        0.929 |            0.864 |             0.845 |
| power-down current, with the shunts (nA) |    0.71 |  0.58 |  0.89 |           0.77 |         0.64 |         0.72 |         0.71 |             0.89 |              0.58 |
| vbnc (V)                                 |   2.016 | 2.034 | 1.995 |          2.034 |        1.995 |        1.997 |        2.040 |            1.983 |             2.043 |
| CPU time (s)                             |      85 |    87 |    95 |             96 |           87 |           89 |           89 |               92 |                91 |

I0 follows the resistor corner and the temperature, as a ΔVBE reference should, while the MOS corner and the supply barely move it: slow_cold_high gives the I0 of the slow corner and fast_hot_low that of the fast corner. slow_cold_high settles 2.2 µs later than the slow corner and passive_fast_cold 1.4 µs earlier, so cold ss MOS set the settling. The 31.6 µs of slow_cold_high come close to the sequencer's bias phase of 32 µs, although this deck boosts for 10 µs only and the sequencer for the whole phase. The deck now runs with rshunt of 1 TΩ, and the shunts draw most of its power-down current: the same deck without them gave 0.004 nA at the typical corner.

## 3 Input (lf_in)

The input deck's figures are listed in the following table. The input is 0.5·I0 DC, and boost falls 32 µs after en.

| Figure                                              | typical |   slow |   fast | slow_cold_high | fast_hot_low | passive_slow | passive_fast | passive_slow_hot | passive_fast_cold |
|-----------------------------------------------------|--------:|-------:|-------:|---------------:|-------------:|-------------:|-------------:|-----------------:|------------------:|
| core input current, final (nA)                      |   29.87 |  26.30 |  35.62 |          26.34 |        35.54 |        27.08 |        33.18 |            29.82 |             30.93 |
| core current error at the end of the bias phase (%) |    0.13 |   0.06 |   0.06 |           1.94 |         1.88 |         0.63 |         0.09 |             0.15 |              1.32 |
| core current step after boost falls (%)             |    0.41 |   0.54 |   0.41 |           3.05 |         1.85 |         0.55 |         0.42 |             0.41 |              1.30 |
| ireg, final (V)                                     |   1.124 |  1.289 |  0.914 |          1.283 |        0.919 |        1.008 |        1.235 |            0.896 |             1.302 |
| ireg error at the end of the bias phase (%)         |   0.019 |  0.054 |  0.008 |          0.563 |        0.310 |        0.293 |        0.009 |            0.062 |             0.137 |
| I0 step after boost falls (%)                       |    0.06 |   0.09 |   0.07 |           1.09 |         0.05 |         0.17 |         0.08 |             0.10 |              0.04 |
| lf_in current, enabled (µA)                         |  0.0598 | 0.0527 | 0.0713 |         0.0528 |       0.0712 |       0.0542 |       0.0664 |           0.0597 |            0.0620 |
| lf_in current, power-down (nA)                      |    0.13 |   0.11 |   0.18 |           0.14 |         0.13 |         0.14 |         0.13 |             0.18 |              0.11 |
| lf_bias, lf_src and lf_in, enabled (µA)             |   0.894 |  0.745 |  1.126 |          0.745 |        1.126 |        0.811 |        0.995 |            0.924 |             0.907 |
| CPU time (s)                                        |      14 |     12 |     14 |             14 |           13 |           15 |           13 |               18 |                11 |

The crossings are the worst cases of this block. At slow_cold_high the core input current is still 1.9% from its final value when boost falls and steps by 3.1% afterwards, because I0 itself is still settling (its step of 1.1% is the largest of all corners). At fast_hot_low the error is 1.9% with I0 settled, and at passive_fast_cold 1.3%. At the three specification corners the error stays below 0.13%. Every case is far inside the ±10% of the specification's row on the input path at the end of the bias phase, which the whole-channel wake bench judges.

## 4 Core (lf_in, lf_core and lf_out)

The core deck's figures are listed in the following table. Its bias currents come from bench sources at the corner's I0, so it measures the loops and capacitors and not the bias. The cutoff is a small-signal .ac figure about the class-A bias point and is a check beside the transient tones of section 7, not the row itself.

| Figure                             | typical |  slow |  fast | slow_cold_high | fast_hot_low | passive_slow | passive_fast | passive_slow_hot | passive_fast_cold |
|------------------------------------|--------:|------:|------:|---------------:|-------------:|-------------:|-------------:|-----------------:|------------------:|
| DC gain, ±0.8·I0 sweep             |   1.006 | 0.937 | 1.009 |          0.964 |        1.005 |        1.010 |        1.002 |            1.012 |             0.929 |
| small-signal -3 dB frequency (kHz) |    8.73 |  7.11 | 10.79 |           7.11 |        10.79 |         7.27 |        10.60 |             7.25 |             10.60 |
| THD, 1 kHz at 80% (%)              |    0.63 |  2.60 |  0.56 |           1.84 |         0.56 |         0.72 |         0.60 |             0.80 |              2.64 |
| CPU time (s)                       |      52 |    49 |    50 |             48 |           49 |           54 |           55 |               58 |                57 |

The cutoff of every crossing lies between those of the slow and fast corners, because it follows I0 over C and the MOS corner barely moves it. passive_fast_cold is the worst case for DC gain (0.929, -0.64 dB) and THD (2.64%), a little worse than the slow corner (0.937 and 2.60%). Both come from the cold wcs HBT loops at low current, so the slow corner's THD, which already misses its row on the whole channel, is matched there.

## 5 Precharge (lf_pre)

The precharge deck's figures are listed in the following table. The offset is the settled follower output less its input, without mismatch.

| Figure                                 | typical |  slow |   fast | slow_cold_high | fast_hot_low | passive_slow | passive_fast | passive_slow_hot | passive_fast_cold |
|----------------------------------------|--------:|------:|-------:|---------------:|-------------:|-------------:|-------------:|-----------------:|------------------:|
| offset of follower 1 (mV)              |    1.43 |  1.16 |   1.79 |           1.18 |         1.77 |         1.18 |         1.67 |             1.56 |              1.29 |
| offset of follower 2 (mV)              |    1.43 |  1.16 |   1.79 |           1.18 |         1.77 |         1.18 |         1.67 |             1.56 |              1.29 |
| C2 part at 90% of its node (µs)        |    3.69 |  4.98 |   2.84 |           4.79 |         3.01 |         4.16 |         3.23 |             3.91 |              3.58 |
| change of the C1 part at turn-off (mV) |   -0.30 | -0.17 |  -0.41 |          -0.29 |        -0.26 |        -0.29 |        -0.31 |            -0.33 |             -0.21 |
| change of the C2 part at turn-off (mV) |   -0.08 | -0.05 |  -0.11 |          -0.08 |        -0.07 |        -0.08 |        -0.08 |            -0.09 |             -0.06 |
| change of n_c1 at turn-off (mV)        |   -7.60 | -8.54 |  -7.98 |          -7.03 |        -9.65 |        -7.92 |        -7.12 |            -9.38 |             -7.24 |
| change of n_c2 at turn-off (mV)        |   -8.33 | -7.00 | -10.54 |          -6.97 |       -10.60 |        -7.85 |        -8.85 |            -9.02 |             -8.13 |
| CPU time (s)                           |      19 |    18 |     18 |             20 |           17 |           34 |           17 |               18 |                16 |

The offsets and the changes of the switched parts stay within the span of the specification corners, and the slowest precharge is the slow corner itself. The core node n_c1 moves most at turn-off at the hot crossings, by -9.65 mV at fast_hot_low and -9.38 mV at passive_slow_hot against -8.54 mV at the slow corner, which the whole-channel wake-up would have to absorb.

## 6 Level shifter (lf_lshift)

The shifter deck's figures are listed in the following table. The deck's rise and fall times are not shown, because they span tens of microseconds and so do not time the edge that they name.

| Figure                        | typical |  slow |  fast | slow_cold_high | fast_hot_low | passive_slow | passive_fast | passive_slow_hot | passive_fast_cold |
|-------------------------------|--------:|------:|------:|---------------:|-------------:|-------------:|-------------:|-----------------:|------------------:|
| delay, a rising to y (ns)     |    1.43 |  2.15 |  1.10 |           2.62 |         1.51 |         1.19 |         1.76 |             1.13 |              2.07 |
| delay, a falling to y (ns)    |    2.24 |  3.66 |  1.73 |           3.60 |         2.41 |         1.93 |         2.68 |             1.84 |              3.42 |
| delay, a rising to y_b (ns)   |    2.03 |  2.97 |  1.62 |           3.27 |         2.19 |         1.71 |         2.46 |             1.66 |              2.88 |
| delay, a falling to y_b (ns)  |    2.95 |  4.66 |  2.34 |           4.39 |         3.23 |         2.54 |         3.50 |             2.45 |              4.40 |
| vdd current, output high (nA) |    6.01 |  1.42 | 14.02 |          11.48 |         2.65 |         8.77 |         3.91 |            14.03 |              1.25 |
| y high (V)                    |   3.300 | 2.700 | 3.600 |          3.600 |        2.700 |        3.300 |        3.300 |            3.600 |             2.700 |
| y during the vdd_d ramp (µV)  |    0.80 |  0.75 |  1.02 |           0.63 |         1.00 |         0.78 |         0.83 |             0.99 |              0.77 |
| y with vdd_d off (nV)         |    1.30 |  0.50 | 64.95 |           0.34 |        46.45 |         9.94 |         0.52 |            65.07 |              0.48 |
| vdd_d at which y falls (V)    |   0.436 | 0.413 | 0.371 |          0.548 |        0.274 |        0.392 |        0.469 |            0.369 |             0.401 |
| CPU time (s)                  |       7 |     6 |     8 |              9 |            8 |            9 |            7 |                7 |                 6 |

slow_cold_high gives the longest rising delay (2.62 ns against 2.15 ns at slow) and the highest vdd_d at which the output falls as vdd_d collapses (0.548 V). The static current with the output high is largest at the hot corners and at slow_cold_high, and reaches 14 nA. Every output stays below 0.1 µV with vdd_d off.

## 7 Sequencer block and whole-channel cutoff

The sequencer block bench (benches/seqblock.sp: lf_dsw, the cells view of lf_seq and the four shifters) was run at the two crossings that change its supplies. The passive crossings move only the shifters' chain capacitors by 10% at 27 °C, between the other two, so they were not run. The figures are listed in the following table. The specification corners come from `signoff run signoff/lerlogfilter.toml` of this netlist, and the crossings from `make crossings-seqblock`, whose CPU time is the user time of the command.

| Figure | typical | slow | fast | slow_cold_high | fast_hot_low |
|---|--:|--:|--:|--:|--:|
| vdd_s over vdd_d at each reset release, least | 0.998 | 0.999 | 0.998 | 0.999 | 0.998 |
| flops not in reset | 0 | 0 | 0 | 0 | 0 |
| shifter outputs high in power-down | 0 | 0 | 0 | 0 | 0 |
| phase errors | 0 | 0 | 0 | 0 | 0 |
| vdd_s droop (%) | 3.87 | 3.53 | 4.40 | 3.53 | 4.26 |
| reset release after pd falls (µs) | 0.97 | 1.41 | 0.70 | 1.41 | 0.75 |
| CPU time (s) | | | | 242 | 247 |

Both crossings meet the four sequencer rows, as the three corners do.

The whole-channel tones bench gives the -3 dB frequency at 10% modulation. The results are listed in the following table, against the specification's 6.0 to 10.5 kHz. The crossings come from `make crossings-tones`, which runs `signoff sim flow/crossings.toml tones --corner CORNER --samples 0`, and their CPU time is the user time of that command, about 65 s of which match the extracted netlist to the schematic.

| Corner | -3 dB frequency (kHz) | CPU time (s) |
|---|--:|--:|
| typical | 7.82 | sign-off run |
| slow | 6.13 | sign-off run |
| fast | 9.97 | sign-off run |
| typical_cold_low | 7.68 | 153 |
| typical_cold_high | 7.67 | 158 |
| typical_hot_low | 7.98 | 150 |
| typical_hot_high | 7.97 | 152 |
| slow_cold_high | 6.12 | 164 |
| slow_hot_low | 6.42 | 145 |
| slow_hot_high | 6.41 | 174 |
| fast_cold_low | 9.65 | 172 |
| fast_cold_high | 9.64 | 171 |
| fast_hot_low | 9.98 | 162 |
| passive_slow | 6.46 | 173 |
| passive_fast | 9.56 | 175 |
| passive_slow_hot | 6.67 | 166 |
| passive_fast_cold | 9.44 | 173 |

The tones deck runs with a truncation tolerance of 7, because its 33 runs a sign-off carry most of the CPU time; every crossing ran through with it. The crossings span 6.12 to 9.98 kHz. slow_cold_high gives the lowest cutoff, 11 Hz under the slow corner (6.122 against 6.133 kHz) and 0.12 kHz above the limit, and fast_hot_low the highest, 10 Hz above the fast corner and 0.52 kHz under the limit. The cutoff rises by 3.4 to 4.7% from 0 to 70 °C at each process. In the core's equations UT cancels from ω0 and only the temperature coefficients of rppd and of the MIM capacitors remain (lf_core datasheet, section 5); how the rise splits between them was not measured. The passive crossings stay inside the span of the slow and fast corners, because the ss or ff MOS partly offsets the passives in I0 over C.

## 8 Whole-channel THD

The thd bench (benches/thd.sp) drives the whole channel, with lf_core from its extracted layout, with a 1 kHz tone at 80% modulation from the specification's signal source, and takes harmonics 2 to 9 over three periods. It ran at each end of supply and temperature for the typical, slow and fast process and passives, through `make crossings-thd`. Each command also runs its corner at 70 °C for the thd_slow_hot row of the sign-off configuration, so some conditions ran twice and gave the same figure to 0.002 dB. The figures are listed in the following table against the specification's limit of −40 dBc, each with the corner that ran it.

| Process and passives | 0 °C, 2.7 V | 0 °C, 3.6 V | 70 °C, 2.7 V | 70 °C, 3.6 V |
|---|--:|--:|--:|--:|
| typical (tt, typical) | −45.40 dBc, typical_cold_low | −45.39 dBc, typical_cold_high | −44.60 dBc, typical_hot_low | −44.56 dBc, typical_hot_high |
| slow (ss, wcs) | −44.07 dBc, slow | −44.05 dBc, slow_cold_high | −43.22 dBc, slow_hot_low and slow at 70 °C | −43.21 dBc, slow_hot_high and slow_cold_high at 70 °C |
| fast (ff, bcs) | −46.62 dBc, fast_cold_low | −46.59 dBc, fast_cold_high | −45.80 dBc, fast_hot_low and fast_cold_low at 70 °C | −45.74 dBc, fast_cold_high at 70 °C, the fast corner's conditions |

The typical corner itself (27 °C, 3.3 V) gives −45.19 dBc, and the same at 70 °C −44.61 dBc. Every crossing meets the row. The supply moves the THD by 0.04 dB at most, and 70 °C against 0 °C costs 0.8 to 0.9 dB at each process. The least margin is at the slow process and passives at 70 °C, −43.2 dBc, 3.2 dB inside the limit. Each command took 323 to 436 CPU s for its two runs and the netlist match. The deck runs with a truncation tolerance of 2: with 7 the run at fast_cold_low stopped when pre rose, and with 4 the run at fast_hot_low stopped at the reset release, as the failure note on the fast-corner stops describes.

## 9 Results

No crossing that was run missed a row, and no crossing was added as a row of the sign-off configuration beyond the THD at the slow process and passives at 70 °C, which the sign-off judges as the thd_slow_hot row (−43.2 dBc, section 8). The worst cases that lie outside the specification's corners are the input path's error at the end of the bias phase (1.9% at slow_cold_high and fast_hot_low), the bias settling at slow_cold_high (31.6 µs), the core's DC gain and THD at passive_fast_cold, the move of n_c1 when the precharge ends at the hot crossings, the whole-channel THD at the slow process and passives at 70 °C, and the highest and lowest cutoffs of section 7. The first four come from the block decks of sections 2 to 6 and stand for the earlier netlist. Three block decks had stopped at the specification's own corners for numerical reasons before these runs, as described in the failure note on the block decks.

Not run: the whole-channel wake-up and DC gain benches at the crossings, the block decks of sections 2 to 6 on this netlist, the mismatch deck pre.sp and the sequencer block at the passive crossings. The tones bench ran at all fourteen crossings, and the thd bench ran at the ten crossings of section 8.
