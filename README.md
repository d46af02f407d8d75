# lerlogfilter

lerlogfilter is a second-order log-domain current-mode low-pass filter for a hearing-instrument SoC, built as a hard macro on IHP SG13G2. Its core is Frey's filter: two coupled translinear loops of compound npn13G2 transistors and two MIM capacitors, tuned to an 8 kHz Butterworth response. A PTAT bias cancels the thermal voltage from the cutoff, and the macro draws about 2 µA. A power-down pin and a clocked wake-up sequence bring it up with its capacitors already at their operating point.

## 1 Block diagram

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

| Block | File | Function |
|---|---|---|
| lf_core | circuits/lf_core.spice | loop 1 of six compound devices, loop 2 as a translinear divider, C1 and C2 with fixed and switched parts, power-down clamps |
| lf_bias | circuits/lf_bias.spice | ΔVBE PTAT reference with rppd, start-up, boost branch, cascode biases |
| lf_src | circuits/lf_src.spice | cascoded PMOS copies of I0 and IA, and 2·I0 for the lifted node |
| lf_in | circuits/lf_in.spice | regulated common-gate input, IA sink, input mirror |
| lf_out | circuits/lf_out.spice | folded output mirror and IA subtraction |
| lf_pre | circuits/lf_pre.spice | precharge followers for the switched capacitors |
| lf_lshift | circuits/lf_lshift.spice | non-latching level shifters from vdd_s to vdd, one with an enable for pre and iso |
| lf_dsw | circuits/lf_dsw.spice | sequencer supply switch with runt filter, vdd_s discharge and rst_b release |
| lf_seq | rtl/lf_seq.sv | wake-up sequencer on vdd_s, synthesised onto the kit's cells and routed with the stock ORFS flow |
| model | model/lf_filter.va | Verilog-A model of the core's state equations, compiled with OpenVAF |

The macro's datasheet is doc/datasheet.md. The loop and capacitor equations of the core, and their reduction to Frey's differential equation, are derived in doc/core.md. The findings of the design review and the cases that cover them are in doc/design_review.rst, and design failures met on the way are in doc/failures/.

## 2 Pins

The macro pins are listed in the following table.

| Pin | Kind | Range |
|---|---|---|
| vdd | analog supply | 2.7 to 3.6 V |
| vdd_d | sequencer supply | 1.08 to 1.32 V |
| vss | ground | 0 V |
| iin | current input, positive into the pin, held near 0.5 V | ±0.8·IA peak |
| iout | current output, positive out of the pin | ±0.8·IA peak |
| pd | vdd_d logic, high = power-down, asynchronous; must stay high until both vdd and vdd_d are in range | |
| clk | vdd_d logic, 1.0 MHz | |
| ready | vdd_d logic, high once the wake-up has ended | |

## 3 Results

The datasheet (doc/datasheet.md) gives every figure with its conditions and limit. Every transistor figure below comes from a simulation of the schematics with lf_core from its extracted layout (build/lf_core_extracted.spice, written by `make layout`), and the model's figures from the Verilog-A model with parameters from block runs of the same netlist. Unless the run column says otherwise, each comes from the clean-clone `.ci/run` of this netlist, which ends in `signoff run signoff/lerlogfilter.toml`. The block decks in benches/blocks/ are hand-run on the schematic. The layout of lf_core and its own sign-off are in the lf_core layout datasheet. The sign-off ends in SIGNOFF OPEN, and every row that is missed stands in signoff/pending with its reason.

The main figures are listed in the following table.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| channel rejection, 1 kHz over 32 kHz | 21.1 dB | 23.0 dB | 18.7 dB | signoff run |
| -3 dB frequency, 10% multitone | 7.82 kHz | 6.13 kHz | 9.97 kHz | signoff run |
| -3 dB frequency under mismatch, ten samples | 5.89 to 9.97 kHz, nine samples (sample 9 stops) | 4.51 to 8.13 kHz | 7.88 to 12.25 kHz | signoff run |
| DC current gain | 0.18 dB | 0.34 dB | 0.09 dB | signoff run |
| DC current gain under mismatch, ten samples | -1.61 to 0.97 dB, nine samples (sample 9 stops) | -1.58 to 1.14 dB | -1.61 to 0.75 dB | signoff run |
| THD, 1 kHz at 80% | -45.2 dBc | -44.1 dBc | -45.7 dBc | signoff run |
| THD, 1 kHz at 80%, 70 °C and 2.7 V | | -43.2 dBc | | signoff run (thd_slow_hot row) |
| wake-up settling, 0.5·I0 input | 154.9 µs | 146.5 µs | stops at 2.674 µs | signoff run |
| input path at the end of the bias phase, over its final value | 1.018 | 0.864 | stops at 2.674 µs | signoff run |
| settling after pd asserted in the bias phase | 113.4 µs | 194.8 µs | stops at 25.67 µs | signoff run |
| settling after vdd, then vdd_d | 157.2 µs | 142.8 µs | 130.6 µs | signoff run |
| settling after vdd_d, then vdd | 157.2 µs | 142.5 µs | 130.6 µs | signoff run |
| output step over input step, iso held, 30 fF on each core node | 1.029 | 1.044 to 1.045 | 1.011 | signoff run |
| output swing after the step, iso held | 0.12 to 0.13% | 0.38 to 0.41% | 0.12 to 0.14% | signoff run |
| input-referred noise, 100 Hz to 10 kHz, 27 and 70 °C | 100.7 and 106.1 pA | 107.4 and 113.0 pA | 96.5 and 101.7 pA | signoff run |
| Floquet exponent, 80% tone | -29,836 /s | -26,111 /s | -34,750 /s | signoff run |
| largest HBT collector-emitter voltage | 1.06 V | 1.10 V | 0.96 V | signoff run |
| least phase margin of every loop | 61.9° | 61.4° | 63.4° | signoff run |
| enabled current, both supplies, less the kit cells' idle current | 1.365 µA | | | signoff run |
| power-down current, clk running and vdd_d at 0 V, 70 °C | | | 4.66 and 4.12 nA | signoff run |
| lowest supply keeping gain and I0 within 1%, 0 °C | | 2.518 V | | signoff run |
| PTAT bias 50 µs after release or ramp, over a forced reference | 1.000 | 0.998 to 1.000 | 1.000 | signoff run |
| vdd_s over vdd_d where rst_b crosses half of vdd_s; flops not in reset, shifter outputs in power-down, wrong phases | 0.998; 0, 0, 0 | 0.999; 0, 0, 0 | 0.998; 0, 0, 0 | signoff run |
| model's -3 dB frequency against the enabled channel's | 8.18 against 7.99 kHz, 2.4% | 6.57 against 6.35 kHz, 3.4% | 10.41 against 10.08 kHz, 3.2% | signoff run (model bench) |
| dynamic range: largest 1 kHz input at -40 dBc (model) over the input noise at the corner's temperature | 51.9 dB | 50.3 dB | 53.6 dB | signoff run (dynrange bench) |
| sequencer bench around the model: failed checks; unknown outputs after reset | 0; 0 | | | signoff run (logic bench) |
| sequencer routing violations; worst setup and hold slack of the slow and fast corners, 5% derate | 0; 98.96 and 0.12 ns | | | signoff run (flow bench) |
| follower offset, three sigma, followers 1 and 2 | | 6.1 and 6.6 mV | | benches/blocks/pre.sp, 100 samples |
| lf_in current error at the end of the bias phase | 0.15% | 0.04% | 0.07% | benches/blocks/input.sp |

The noise misses at every corner, the mismatch rows miss at some corners, the wake-up and its two cases with either supply first miss at typical, the wake-up with pd asserted again and the input path miss at slow; the reasons and the attempts made are in signoff/pending and in doc/failures/. The dynamic range is a stretch row of the specification and gates nothing. The four planted faults of the sign-off (tests/faults/) are each caught: the start-up switch of lf_bias by the startup row, the loop 2 copy of lf_src by the model row, the Q7 emitter in the layout by LVS, and the precharge count of lf_seq by the logic bench. The model's THD against amplitude and frequency at the three corners is recorded in doc/model-sweeps.md, written by `make sweeps`.

The sequencer views are used as listed in the following table. The cells view is written from the routed netlist of the stock ORFS flow (`make flow`), and the cosim and ready views from the Yosys netlist that the flow starts from.

| View | File | Benches |
|---|---|---|
| cells | build/lf_seq_cells.spice | pdown, seqblock |
| cosim | build/lf_seq_cosim.spice | channel, wake and its cases, tones, dcgain, thd, stress, headroom, supply |
| ready | build/lf_seq_ready.spice | noise, floquet |

The time of each run at the typical corner, one thread, is listed in the following table. Each is the time from the start to the end of the run's log in the clean-clone `.ci/run`, while eight runs shared the 8 cores, so the figures are upper bounds of the CPU time. Runs over the budget of 120 s are explained in doc/failures/simulation-cost.md.

| Bench | Time (s) | Bench | Time (s) |
|---|---|---|---|
| wake | 116 | tones | 105 |
| channel | 138 | dcgain | 107 |
| thd | 146, and 146 at slow and 70 °C | stress | 115 |
| wake_iso | 58 | wake_vdd_first | 128 |
| wake_pd_again | 168 | wake_vddd_first | 133 |
| supply | 108 | headroom | 113 at slow, the only corner it runs at |
| noise | 77 and 72, at 27 and 70 °C | floquet | 259 at typical, 60 at slow, 77 at fast |
| loops | 47 | startup | 15 |
| pdown | 69 at fast | seqblock | 248 |
| model | 43 | dynrange | 36 |
| logic | 3, at no corner | flow | under 1 to read the reports, at no corner; the flow itself runs in `make` |
| ten mismatch samples of tones and dcgain at three corners | 6,232 in all, 103 a run | | |

The block benches in benches/blocks/ are hand-run decks. Copy the kit's libs.tech/ngspice/.spiceinit into the folder they run from and set PDK=ihp-sg13g2. The same decks ran at six crossings of process, passives, temperature and supply on an earlier netlist. On this netlist the tones bench ran at fourteen crossings, the sequencer block bench at two, and the whole-channel thd bench at every end of supply and temperature of the typical, slow and fast process and passives. They are recorded in doc/crossings.md. No crossing that was run misses a row, and the least THD margin, -43.2 dBc at the slow process and passives at 70 °C, is a row of the sign-off. The whole-channel DC gain and wake-up benches were not run at the crossings.

## 4 Use

Two commands build and check everything on a fresh machine, and the others are run by hand.

| Command | Action |
|---|---|
| `make` | synthesises and routes the sequencer, writes its cells, cosim and ready views into build/, compiles the model into build/lf_filter.osdi, draws lf_core into build/lf_core.gds and runs the channel bench at the typical corner |
| `make flow` | places and routes the sequencer with the stock ORFS flow in build/orfs/; `tclsh flow/lf_seq_flow.tcl` then prints its routing violations and its worst setup and hold slack of the slow and fast corners |
| `make test` | runs the Tcl measurement tests, the sequencer's RTL test, `signoff run signoff/lf_core.toml` and `signoff run signoff/lerlogfilter.toml` |
| `make sweeps` | runs the dynrange bench at each corner for the model's parameters, then the model's THD against amplitude and frequency, and rewrites doc/model-sweeps.md, failed points included; outside CI |
| `make plots` | redraws the datasheet's plots from runs of the tones and wake benches and from the sweeps, with gnuplot (Debian's gnuplot-nox), and the picture of lf_core's layout with KLayout; outside CI |
| `make -j2 crossings` | runs the block decks of benches/blocks/ at the specification's corners and at the crossings of flow/crossings.toml, outside CI; `make crossings-seqblock`, `make crossings-tones` and `make crossings-thd` run those sign-off benches at the crossings named in CROSSING_CORNERS |

The project needs the `signoff` tool, which judges every row of the specification in signoff/lerlogfilter.limits.toml against the benches in benches/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list in signoff/pending, with its reason. `.ci/run` installs what is missing, prints the pending list and calls `make test`. A clean-clone `.ci/run` of this netlist with an empty HOME took 33.2 minutes of wall time and 211 CPU minutes (12,605 s user, 61 s system) on 8 cores, and ended in SIGNOFF PASS for lf_core and SIGNOFF OPEN for lerlogfilter. That misses the aim of 30 minutes and the cap of 200 CPU minutes, which keeps a run on a machine of 2 cores within 120 minutes; at that CPU time a machine of 2 cores would need over 120 minutes. The causes and the savings made are in doc/failures/simulation-cost.md. `.ci/run` asks apt for Magic where it is missing; whether the distribution's package reads the kit's magicrc has not been tried. It stops with a message where OpenVAF, OpenROAD or KLayout is missing, because no package registry here serves them. The other tools are ngspice with its d_cosim module, Magic, Yosys, Icarus Verilog, OpenROAD with the stock OpenROAD-flow-scripts under $FLOW_HOME, KLayout, OpenVAF and tclsh with tcllib, and the IHP SG13G2 PDK under $PDK_ROOT.
