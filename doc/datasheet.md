# lerlogfilter datasheet

## 1 Description

lerlogfilter is a second-order log-domain current-mode low-pass filter, built as a hard macro on IHP SG13G2 for a hearing-instrument SoC. Its core is Frey's filter, two coupled translinear loops of compound npn13G2 devices with two MIM capacitors, sized for an 8 kHz Butterworth response. The cutoff is set by I0 over the capacitors, and I0 comes from a ΔVBE PTAT reference, so the thermal voltage cancels from the cutoff. The signal enters as a current at a regulated input held near 0.5 V, is lifted by a class-A offset IA equal to I0, and leaves through a folded output mirror that removes IA again. The enabled macro draws about 1.3 µA (section 5.2).

A power-down pin turns off the analog part and the supply of the wake-up sequencer. After pd is released, the sequencer runs the bias start-up and a precharge of both capacitors with the input applied, so that the filter starts near its operating point.

## 2 Block diagram

The signal path and its control are shown below.

    iin ─► lf_in ─► lf_core (loops, C1, C2) ─► lf_out ─► iout ─► next stage
             ▲          ▲   ▲                     ▲
           IA│        I0│   │iso, c1_top, c2_top│IA
             └── lf_src ◄── lf_bias    lf_pre ◄───┘
                               ▲          ▲
                               └─ lf_lshift ◄── lf_seq ◄── clk
                                                   ▲ vdd_s, rst_b
                                                 lf_dsw ◄── pd, vdd_d

The blocks are listed in the following table.

| Block     | Function |
|-----------|----------|
| lf_core   | loop 1 of six compound devices, loop 2 as a translinear divider, C1 and C2 with fixed and switched parts, power-down clamps |
| lf_bias   | ΔVBE PTAT reference with an rppd resistor, start-up, boost branch and cascode biases |
| lf_src    | cascoded PMOS copies of I0 and IA |
| lf_in     | regulated common-gate input, IA sink and input mirror |
| lf_out    | folded output mirror and IA subtraction |
| lf_pre    | precharge followers for the switched capacitor parts |
| lf_lshift | level shifters from vdd_s to vdd |
| lf_dsw    | switch of the sequencer supply vdd_s, with a runt filter on pd and the release of rst_b |
| lf_seq    | wake-up sequencer in the kit's standard cells, on vdd_s |

## 3 Pins

The pins of the macro are listed in the following table.

| Pin   | Kind                 | Function or range |
|-------|----------------------|-------------------|
| vdd   | analog supply        | 2.7 to 3.6 V |
| vdd_d | sequencer supply     | 1.08 to 1.32 V |
| vss   | ground               | 0 V |
| iin   | current input        | positive into the pin, held near 0.5 V, at most ±0.8·IA peak |
| iout  | current output       | positive out of the pin, at most ±0.8·IA peak |
| pd    | vdd_d logic input    | high for power-down, asynchronous |
| clk   | vdd_d logic input    | 1.0 MHz, used only during the wake-up |
| ready | vdd_d logic output   | high once the wake-up sequence has ended |

pd must stay high until both vdd and vdd_d are within their ranges.

## 4 Operating conditions

The operating conditions are listed in the following table.

| Condition        | Value |
|------------------|-------|
| vdd              | 2.7 to 3.6 V |
| vdd_d            | 1.08 to 1.32 V |
| Temperature      | 0 to 70 °C |
| clk              | 1.0 MHz |
| Signal source    | current source with 100 MΩ and 1 pF in parallel |
| Load             | input of a second filter section with its own bias |
| Modulation       | input peak over IA, up to 80% |

The sign-off runs its benches at three corners, which move process, passives, temperature and both supplies together. They are listed in the following table.

| Corner  | MOS | Resistors, capacitors, HBT | vdd (V) | Temperature (°C) | vdd_d (V) |
|---------|-----|----------------------------|--------:|-----------------:|----------:|
| typical | tt  | typical                    |     3.3 |               27 |      1.20 |
| slow    | ss  | wcs                        |     2.7 |                0 |      1.08 |
| fast    | ff  | bcs                        |     3.6 |               70 |      1.32 |

The mismatch runs use the kit's mismatch sections at each corner with ten fixed seeds. The corner crossings datasheet runs other combinations of process, passives, temperature and supply that the specification's ranges allow. On this netlist the whole-channel tones bench ran at fourteen crossings, the sequencer block bench at two, and the whole-channel THD bench at each end of supply and temperature of the typical, slow and fast process and passives; the block benches ran on an earlier netlist. No crossing that was run misses a row. The THD has the least margin at the slow process and passives at 70 °C, −43.2 dBc, which the sign-off judges as its own row (section 5.1). The whole-channel DC gain and wake-up benches were not run at the crossings (corner crossings datasheet, sections 7 and 9).

## 5 Electrical characteristics

### 5.1 Filter

Every figure in section 5 comes from the clean-clone sign-off run of this netlist (`signoff run signoff/lerlogfilter.toml`), which simulates lf_core from its extracted layout and every other block from its schematic, unless the table names another run. The input-referred noise is an estimate from a .noise analysis of the whole channel, because the devices of ngspice are silent in transient. The filter's figures are listed in the following table against the specification's limits.

| Parameter                  | Conditions                                  | Typical    | Slow       | Fast       | Limit               | Result |
|----------------------------|---------------------------------------------|-----------:|-----------:|-----------:|---------------------|--------|
| −3 dB frequency            | multitone at 10% modulation                 | 7.82 kHz   | 6.13 kHz   | 9.97 kHz   | 6.0 to 10.5 kHz     | met    |
| DC current gain            | steps of ±0.4·IA                            | 0.18 dB    | 0.34 dB    | 0.09 dB    | −1 to 1 dB          | met    |
| THD                        | 1 kHz at 80% modulation                     | −45.2 dBc  | −44.1 dBc  | −45.7 dBc  | at most −40 dBc     | met    |
| THD, hot                   | as above, at 70 °C and 2.7 V                |            | −43.2 dBc  |            | at most −40 dBc     | met    |
| Channel rejection          | 1 kHz over 32 kHz at 40% each, from pd release | 21.1 dB | 23.0 dB    | 18.7 dB    | at least 15 dB      | met    |
| Input-referred noise       | 100 Hz to 10 kHz, 27 °C                     | 100.7 pA   | 107.4 pA   | 96.5 pA    | at most 80 pA       | missed |
| Input-referred noise       | 100 Hz to 10 kHz, 70 °C                     | 106.1 pA   | 113.0 pA   | 101.7 pA   | at most 80 pA       | missed |
| Floquet exponent           | 5 kHz tone at 80% modulation                | −29,836 /s | −26,111 /s | −34,750 /s | at most −10,000 /s  | met    |

The hot THD row takes the slow corner's process and passives at 70 °C, the crossing of the specification's ranges with the least THD margin (corner crossings datasheet, section 8). The specification's stretch row asks for a −3 dB frequency of 7.0 to 9.0 kHz at every corner. It is met at typical and missed at slow and fast, and it gates nothing.

### 5.2 Supply, stress and stability

The supply currents, the device stress and the stability figures are listed in the following table.

| Parameter                              | Conditions                                   | Typical  | Slow    | Fast                | Limit             | Result |
|----------------------------------------|----------------------------------------------|---------:|--------:|--------------------:|-------------------|--------|
| Enabled current, vdd and vdd_d         | after the wake-up                            | 1.365 µA |         |                     | at most 2.5 µA    | met    |
| Power-down current, vdd and vdd_d      | 70 °C, clk running, then vdd_d at 0 V        |          |         | 4.66 and 4.12 nA    | at most 100 nA    | met    |
| Largest HBT collector-emitter voltage  | wake-up and 80% tone                         | 1.06 V   | 1.10 V  | 0.96 V              | at most 1.5 V     | met    |
| Lowest supply                          | gain and I0 within 1%, 0 °C                  |          | 2.518 V |                     | at most 2.7 V     | met    |
| Least phase margin                     | every feedback loop, double injection        | 61.9°    | 61.4°   | 63.4°               | at least 45°      | met    |
| PTAT bias 50 µs after release or ramp  | over a forced reference                      | 1.000    | 0.998 to 1.000 | 1.000        | 0.95 to 1.05      | met    |

The enabled current is judged at typical and the power-down current at fast, as the specification sets them. The enabled current leaves out the static current of the sequencer's kit cells in their idle state, because the supply bench runs the sequencer's cosim view. The lowest supply is judged at slow only. The loops bench opens each loop inside the bodies of lf_bias, lf_in, lf_core and lf_pre, so its lf_core is the schematic's, without wiring capacitance, and the phase margins come from the schematic alone.

### 5.3 Mismatch

The spread under mismatch is listed in the following table. The whole-channel rows give the lowest and highest of ten samples at each corner, and the follower offset comes from a block bench of lf_pre on its schematic. At typical the run of sample 9 stops in both decks 0.80 µs after the pd release, on the simulator's convergence test (failure note on the fast-corner stops), so those rows give nine samples there and the sign-off reports them as not measured.

| Parameter                        | Typical          | Slow             | Fast              | Limit            | Result | Run |
|----------------------------------|------------------|------------------|-------------------|------------------|--------|-----|
| −3 dB frequency, ten samples     | 5.89 to 9.97 kHz, nine samples | 4.51 to 8.13 kHz | 7.88 to 12.25 kHz | 6.0 to 10.5 kHz  | missed | sign-off run |
| DC current gain, ten samples     | −1.61 to 0.97 dB, nine samples | −1.58 to 1.14 dB | −1.61 to 0.75 dB  | −1 to 1 dB       | missed | sign-off run |
| Follower offset, three sigma, followers 1 and 2 |   | 6.1 and 6.6 mV   |                   |                  |        | benches/blocks/pre.sp, 100 samples, schematic |

The follower offset has no row of its own in the specification. The wake-up allows 0.6 mV for each follower, and section 9 counts the offset among the causes of the slow wake-up. The sources of the spread are separated in the lf_core datasheet, section 7. The 2·I0 sink at the C1 node and the arrays of loop 2 dominate it.

### 5.4 Sequencer logic and flow

The sequencer's own checks are listed in the following table. The logic bench runs the RTL of lf_seq through ngspice's d_cosim around the filter model, and checks the order and length of every phase, ready, the clock stopped once idle, and a pd asserted in each phase. The reset test runs the RTL and the cell netlist in Icarus from unknown flops. The flow places and routes lf_seq with the stock OpenROAD flow (52 cells before the flow, 75 routed) and reads the timing of the routed netlist at the slow and fast corners, one corner's Liberty at a time, with a 5% derate.

| Parameter                                      | Figure    | Limit       | Result | Run |
|------------------------------------------------|-----------|-------------|--------|-----|
| Failed checks of the logic bench               | 0         | 0           | met    | sign-off run, logic bench |
| Unknown outputs after reset                    | 0         | 0           | met    | sign-off run, logic bench |
| Routing violations and unrouted nets           | 0         | 0           | met    | sign-off run, flow bench |
| Worst setup slack, slow and fast               | 98.96 ns  | at least 0  | met    | sign-off run, flow bench |
| Worst hold slack, slow and fast                | 0.12 ns   | at least 0  | met    | sign-off run, flow bench |

The worst setup slack is that of the rst_b release, which the constraints bound to a tenth of the clock period. The cells view of lf_seq, which the pdown and seqblock benches simulate, is the routed netlist.

## 6 Power-down and wake-up

While pd is high, lf_dsw turns off and discharges vdd_s, so the sequencer and the inputs of the level shifters are unpowered and clk reaches only the gates of unpowered cells. Every shifter output is then low, the bias and the signal path are off, and the core's nodes are clamped. pd is filtered against runts in lf_dsw.

When pd falls, lf_dsw powers vdd_s and releases rst_b. The sequencer counts the phases listed in the following table on clk, so their lengths do not depend on the corner.

| Phase              | Signals high          | Length (clk cycles) |
|--------------------|-----------------------|--------------------:|
| release synchroniser | none                | 2 |
| bias               | bias_en, boost, iso   | 32 |
| precharge          | bias_en, pre, iso     | 24 |
| gap                | bias_en, iso          | 1 |
| enabled            | bias_en, ready        | until pd rises |

In the bias phase the boost branch of lf_bias starts I0, and the boost path of lf_in lifts the input regulation to its operating point. iso keeps the switched parts of C1 and C2 off the core, which runs on the fixed parts. In the precharge phase lf_pre copies the core nodes n_c1 and n_c2 onto the switched parts, with the input applied. iso then falls, the capacitors join the core at the copied voltages, and ready rises. After ready the sequencer stops its own clock. At 1.0 MHz ready rises about 60 µs after the release of pd. It marks the end of the sequence and not the settling of the output, which the table below gives.

The wake-up figures are listed in the following table. Settling is the time from the release of pd until the output stays within 1% of I0 of its final value, with a 0.5·I0 DC input and both capacitors at 0 V at the start. All rows come from the clean-clone sign-off run of this netlist. At fast the wake run stops 0.67 µs after the pd release (2.674 µs), and the run with pd asserted again 0.67 µs after the second release (25.67 µs), both on the simulator's convergence test (failure note on the fast-corner stops), so the sign-off reports those rows as not measured.

| Parameter                                            | Typical        | Slow           | Fast        | Limit          | Result |
|------------------------------------------------------|---------------:|---------------:|------------:|----------------|--------|
| Settling after pd release                            | 154.9 µs       | 146.5 µs       | stops       | at most 150 µs | missed at typical |
| Settling, vdd ramped before vdd_d                    | 157.2 µs       | 142.8 µs       | 130.6 µs    | at most 150 µs | missed at typical |
| Settling, vdd_d ramped before vdd                    | 157.2 µs       | 142.5 µs       | 130.6 µs    | at most 150 µs | missed at typical |
| Settling, pd asserted again in the bias phase        | 113.4 µs       | 194.8 µs       | stops       | at most 150 µs | missed at slow |
| Input path at the end of the bias phase, over its final value | 1.018 | 0.864          | stops       | 0.9 to 1.1     | missed at slow |
| Output step over input step, iso held, 30 fF on each core node | 1.029 | 1.044 to 1.045 | 1.011 | 0.95 to 1.05 | met |
| Output swing after the step, iso held                | 0.12 to 0.13%  | 0.38 to 0.41%  | 0.12 to 0.14% | at most 1%   | met    |
| vdd_s over vdd_d where rst_b crosses half of vdd_s   | 0.998          | 0.999          | 0.998       | at least 0.9   | met    |
| Flops not in reset, shifter outputs high in power-down, wrong phases | 0, 0, 0 | 0, 0, 0 | 0, 0, 0 | 0 each         | met    |

The input block bench (benches/blocks/input.sp, schematic, lf_bias, lf_src and lf_in alone) leaves the core input current within 0.15%, 0.04% and 0.07% of its final value at the end of the bias phase at typical, slow and fast. The causes of the slow wake-up are given in section 9.

## 7 Main curves

Figure 1 shows the gain of each tone of the tones bench against frequency at the three corners, relative to the 1 kHz tone. Each tone is 2.8% of IA, and the seven tones together peak at 10% of IA. The −3 dB frequencies in the legend are interpolated from the tones as the bench does, and they equal the sign-off figures of section 5.1.

![Frequency response](response.png)

Figure 1. Frequency response at the three corners, from the schematic with lf_core from its extracted layout. Runs `signoff sim signoff/lerlogfilter.toml tones --corner CORNER --samples 0 --out build/plots/tones_CORNER` for typical, slow and fast, drawn by flow/plots.tcl through `make plots`.

Figure 2 shows the output current after the release of pd with a 0.5·I0 DC input, and below it the distance of the output from its final value in % of I0, with the band of ±1% shaded. The final value is the mean of the last 50 µs of the run, and I0 is the IA that the load section measures.

![Wake-up](wake.png)

Figure 2. Wake-up at the three corners, from the schematic with lf_core from its extracted layout. Runs `signoff sim signoff/lerlogfilter.toml wake --corner CORNER --samples 0 --out build/plots/wake_CORNER` for typical, slow and fast, drawn by flow/plots.tcl through `make plots`. The settling times in the legend are those of the bench's own post-processing. The runs are those of the netlist before the substrate tie strip along Mz, whose extracted core had 0.63 fF less from cz to vss: the settling times at typical and slow are within 0.1 µs of section 6, and on this netlist the run at fast stops 0.67 µs after the release, so its curve has not been drawn again.

Figure 4 shows the model's THD at 1 kHz against the modulation at the three corners. Below 95% the model's distortion comes only from the base-emitter parasitic and stays under −55 dBc. Above 100% the class-A input current turns negative for part of each period, and the THD rises steeply through −40 dBc at 101 to 102%.

![THD against amplitude](thd_amplitude.png)

Figure 4. THD at 1 kHz against modulation, from the Verilog-A model with the parameters of the dynrange bench's block runs at each corner (lf_core from its extracted layout). Run `make sweeps`, drawn by flow/plots.tcl from build/sweeps/thd_amplitude_CORNER.txt. The points are listed in the model sweeps record (doc/model-sweeps.md), with the THD against frequency at 80%.

Figure 3 shows the layout of lf_core, which is drawn by layout/lf_core.tcl. The junction arrays of both loops are at the upper left, the MIM array of C1 and C2 with its dummy ring at the upper right, and the MOS devices at the bottom. The layout and its own sign-off are described in the lf_core layout datasheet.

![lf_core layout](lf_core.png)

Figure 3. Layout of lf_core (572.4 by 449.3 µm), as drawn by layout/lf_core.tcl. The picture is drawn from build/lf_core.gds by flow/lf_core_png.py in KLayout through `make plots`, and is that of the lf_core layout datasheet.

## 8 Model

The Verilog-A model model/lf_filter.va implements the state equations of the core in the form of the lf_core datasheet, sections 2 to 4. It holds the node equations of C1 and C2, loop 1 as compound junction laws with the slope 2·nf·UT, and loop 2 as I6 = 2·I0²/I4. Its parameters are listed in the following table.

| Parameter | Meaning |
|-----------|---------|
| i0        | I0 |
| c1, c2    | effective capacitances of the nodes n_c1 and n_c2 |
| cpar      | base-emitter capacitance of one 64-instance array, half of which acts across each compound device |
| nfut      | nf·UT |
| sink      | sink current of the C1 node over 2·I0 |
| divider   | product of loop 2 over 2·I0² |

The command bench `model` takes every parameter from block runs at the corner. I0 comes from lf_bias and lf_src (the i0_d copy), the node capacitances from two lf_core instances in power-down with their switches closed, cpar and nf·UT from one 64-instance npn13G2 array at I0, and the sink and divider ratios from the DC operating point of lf_in, lf_core and lf_out on bench copies of that I0. The bench then runs the model and the enabled analog channel (lf_bias, lf_src, lf_in, lf_core, lf_out and lf_pre, loaded by the next section) with a multitone of nine tones up to 17 kHz at 10% of IA, and compares their −3 dB frequencies.

The figures of the model bench in the clean-clone sign-off run of this netlist are listed in the following table. The model column comes from the model, and the channel column from the schematic with lf_core from its extracted layout. The error is the model's distance from the channel, over the channel's figure.

| Corner  | I0 (nA) | C1 (pF) | C2 (pF) | Cpar (pF) | nf·UT (mV) | sink  | divider | Model (kHz) | Channel (kHz) | Error | Limit     | Result |
|---------|--------:|--------:|--------:|----------:|-----------:|------:|--------:|------------:|--------------:|------:|-----------|--------|
| typical |   50.11 |   8.469 |   31.77 |     0.278 |      26.64 | 1.026 |   1.017 |       8.183 |         7.989 | 2.43% | at most 5% | met   |
| slow    |   41.57 |   9.283 |   34.87 |     0.316 |      24.16 | 1.037 |   1.024 |       6.570 |         6.352 | 3.43% | at most 5% | met   |
| fast    |   63.46 |   7.655 |   28.67 |     0.241 |      30.65 | 1.016 |   1.012 |      10.410 |        10.083 | 3.24% | at most 5% | met   |

The model reads 2.4 to 3.4% above the channel. Before lf_src fed the lifted node, with 3.7% larger capacitors, it read 0.9 to 1.7% above it; the cause of the change was not isolated. On that earlier netlist, at typical, hand runs of the model's .ac analysis with the MIM values alone and unit ratios give 9.04 kHz. The measured node capacitances take it to 8.80 kHz (−2.7%), and the measured sink and divider ratios to 8.06 kHz (−8.4%), because I6/I4 is 1.98 rather than 2, which lowers Q. Doubling both MIM capacitors on the transistors halves their cutoff to within 0.4%. The gap to I0/(2UT·√(C1·C2)) therefore comes from the operating currents that set ω0 and Q and not from parasitic capacitance.

The command bench `dynrange` takes the same block runs, sweeps the model's THD at 1 kHz from 50% to 120% modulation, finds the largest input at −40 dBc, and divides it by the input-referred noise of the enabled analog channel from a .noise analysis at the corner's temperature. Its figures are listed in the following table. The specification's stretch row asks for 55 dB. It is missed at every corner and gates nothing.

| Corner  | Largest input at −40 dBc (model) | Input noise, 100 Hz to 10 kHz (schematic, extracted lf_core) | Dynamic range |
|---------|---------------------------------:|---------------------------------:|--------------:|
| typical | 101.7% of IA                     | 100.7 pA at 27 °C                | 51.9 dB |
| slow    | 101.4% of IA                     | 103.7 pA at 0 °C                 | 50.3 dB |
| fast    | 101.9% of IA                     | 101.7 pA at 70 °C                | 53.6 dB |

The dynamic range is set by the noise, not by the model's linearity. The transistors' THD at 80% (section 5.1) is 17 to 20 dB above the model's, so a dynamic range taken from the transistors would be smaller.

## 9 Open rows

The sign-off ends in SIGNOFF OPEN. The rows that are missed are listed in the following table with their reasons, and the attempts made on each are in its failure note.

| Row | Status | Reason |
|-----|--------|--------|
| −3 dB frequency under mismatch | missed | The samples span 5.89 to 9.97 kHz at typical, 4.51 to 8.13 kHz at slow and 7.88 to 12.25 kHz at fast. The 2·I0 sink at the C1 node dominates the spread (lf_core datasheet, section 7, and the failure note on the cutoff spread from the 2·I0 sink). The run of sample 9 at typical stops 0.80 µs after the pd release, so the sign-off reports the row as not measured. |
| DC current gain under mismatch | missed | The samples reach −1.61, −1.58 and −1.61 dB at typical, slow and fast, and 0.75 to 1.14 dB at the high end. The sources are those of the cutoff spread, and sample 9 at typical stops as there. |
| Input-referred noise | missed | 96 to 113 pA against 80 pA at every corner and both temperatures. The loop 2 divider, the 2·I0 sink and the I0 copies carry most of it. The changes that could meet the row are estimated in the input-referred noise datasheet, sections 3 and 4. |
| Wake-up settling | missed at typical | 154.9 µs at typical. Loop 2 starts slowly at every corner. A Cz of a quarter of its size gave 136.0 µs at typical but broke two rows that were met. The follower offsets are 6.1 and 6.6 mV at three sigma against the 0.6 mV that the wake-up allows. |
| Wake-up settling with either supply first | missed at typical | 157.2 µs at typical, for the same causes as the wake-up settling. |
| Wake-up settling with pd asserted again | missed at slow | 194.8 µs at slow. Why the slow corner settles later after a second release than after the first has not been isolated. |
| Input path at the end of the bias phase | missed at slow | 0.864 at slow, where the core is still far from its operating point when the bias phase ends. |
| Whole wake-up of the sequencer block | not run in the sign-off | The whole wake-up of lf_dsw, the kit cells and the shifters needs about an hour a corner and stopped on a NaN of the kit cells at 30.75 µs (failure note on the sequencer block bench stopping on a NaN). The sign-off's block bench judges the wake-up into the bias phase only. |
