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
| lf_src | circuits/lf_src.spice | cascoded PMOS copies of I0 and IA |
| lf_in | circuits/lf_in.spice | regulated common-gate input, IA sink, input mirror |
| lf_out | circuits/lf_out.spice | folded output mirror and IA subtraction |
| lf_pre | circuits/lf_pre.spice | precharge followers for the switched capacitors |
| lf_lshift | circuits/lf_lshift.spice | non-latching level shifters from vdd_s to vdd, one with an enable for pre and iso |
| lf_dsw | circuits/lf_dsw.spice | sequencer supply switch with runt filter, vdd_s discharge and rst_b release |
| lf_seq | rtl/lf_seq.sv | wake-up sequencer on vdd_s, synthesised onto the kit's cells |

The loop and capacitor equations of the core, and their reduction to Frey's differential equation, are derived in doc/core.md. The findings of the design review and the cases that cover them are in doc/design_review.rst, and design failures met on the way are in doc/failures/.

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

The figures below come from schematic simulations made before lf_core was drawn. The layout of lf_core, its sign-off and its first whole-channel figures are in the lf_core layout datasheet. Unless the run column says otherwise, each comes from `signoff run signoff/lerlogfilter.toml` on this netlist (schematic); `sim BENCH` stands for `signoff sim signoff/lerlogfilter.toml BENCH --samples 0`, and the block decks in benches/blocks/ are hand-run. The sign-off ends in SIGNOFF OPEN, and every row that is missed or not measured stands in signoff/pending with its reason.

The main figures are listed in the following table.

The table below comes from the sign-off run of the schematic netlist before lf_core was drawn. The last clean-clone run, with the extracted core, gave at typical, slow and fast: cutoff 7.87, 6.16 kHz and no value, DC gain 0.18, 0.46 dB and no value, THD -41.8, -40.4 dBc and no value, channel 18.8, 20.3 dB and no value, wake-up 174.5 µs, not settled at 250 µs and 171.5 µs, noise 100.7 and no value, 106.8 and 111.8, 96.7 and 101.6 pA at 27 and 70 °C, Floquet exponent -26,980, -25,830 and -33,440 /s, headroom 2.643 V at slow, enabled current 1.26 µA and power-down current 4.63 nA (schematic with the extracted lf_core).

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| channel rejection, 1 kHz over 32 kHz | 19.6 dB | 20.5 dB | 17.5 dB | signoff run |
| -3 dB frequency, 10% multitone | 7.90 kHz | 6.20 kHz | 10.09 kHz | signoff run |
| -3 dB frequency under mismatch, samples that ran through | 7.06 to 10.00 kHz (9) | 4.92 to 8.09 kHz (10) | 8.42 to 12.39 kHz (9) | signoff run |
| DC current gain | 0.11 dB | -0.34 dB | 0.09 dB | signoff run |
| DC current gain under mismatch, samples that ran through | -0.86 to 0.92 dB (9) | -1.18 to 0.62 dB (10) | -0.74 to 1.06 dB (9) | signoff run |
| THD, 1 kHz at 80% | -43.3 dBc | -30.9 dBc | -44.6 dBc | signoff run |
| wake-up settling, 0.5·I0 input | 156.7 µs | 186.4 µs | 144.0 µs | signoff run |
| input path at the end of the bias phase, over its final value | 1.013 | 0.727 | 0.996 | signoff run |
| settling after pd asserted in the bias phase | 127.6 µs | 194.2 µs | 144.1 µs | signoff run |
| settling after vdd, then vdd_d | stops at 4.7 µs | 178.6 µs | 143.9 µs | signoff run |
| settling after vdd_d, then vdd | 161.0 µs | stops at 5.7 µs | 143.9 µs | signoff run |
| output step over input step, iso held, 30 fF on each core node | 1.015 | 1.005 to 1.006 | 1.016 | signoff run |
| output swing after the step, iso held | 0.17 to 0.19% | 0.15 to 0.17% | 0.05 to 0.06% | signoff run |
| input-referred noise, 100 Hz to 10 kHz, 27 and 70 °C | 100.2 and 105.3 pA | 106.7 and 111.9 pA | 96.2 and 101.2 pA | signoff run |
| Floquet exponent, 5 kHz tone at 80% | not measured | -29,400 /s | -32,200 /s | signoff run |
| largest HBT collector-emitter voltage | 1.13 V | 1.10 V | 1.35 V | signoff run |
| least phase margin of every loop | 58.3° | 56.6° | 60.1° | signoff run |
| enabled current, both supplies, less the kit cells' idle current | 1.21 µA | | | signoff run |
| power-down current, clk running and vdd_d at 0 V, 70 °C | | | 4.55 and 4.01 nA | signoff run |
| PTAT bias 50 µs after release or ramp, over a forced reference | 1.000 | 0.999 to 1.000 | 1.000 | signoff run |
| follower offset, three sigma, followers 1 and 2 | | 6.1 and 6.6 mV | | benches/blocks/pre.sp, 100 samples |
| lf_in current error at the end of the bias phase | 0.15% | 0.04% | 0.07% | benches/blocks/input.sp |

The sequencer views are used as listed in the following table. All three are written by the Makefile from the one Yosys netlist.

| View | File | Benches |
|---|---|---|
| cells | build/lf_seq_cells.spice | pdown, seqblock |
| cosim | build/lf_seq_cosim.spice | channel, wake and its cases, tones, dcgain, thd, stress, headroom, supply |
| ready | build/lf_seq_ready.spice | noise, floquet |

The CPU time of each bench at the typical corner, one thread, is listed in the following table. Each is the user time of `sim BENCH` while up to eight simulations shared the machine, so the figures are upper bounds. The whole-channel transients miss the budget of 120 s, for the reason given in doc/failures/simulation-cost.md.

| Bench | CPU time (s) | Bench | CPU time (s) |
|---|---|---|---|
| wake | 233 | tones | 227 |
| channel | 285 | dcgain | 216 |
| thd | 239 | stress | 201 |
| wake_iso | 103 | wake_vdd_first | 247 |
| wake_pd_again | stops at 20 µs | wake_vddd_first | 218 |
| supply | 192 | headroom | over 300 at slow, the only corner it runs at |
| noise | about 50 a run, two temperatures in parallel | floquet | 133 at typical, 83 at slow, 115 at fast |
| loops | 97 | startup | 35 (44 at slow, 35 at fast) |
| pdown | 102 at fast | seqblock | 332 |

The block benches in benches/blocks/ are hand-run decks. Copy the kit's libs.tech/ngspice/.spiceinit into the folder they run from and set PDK=ihp-sg13g2. The same decks at six crossings of process, passives, temperature and supply, with the tones and sequencer benches at some of them, are recorded in doc/crossings.md. No crossing misses a row.

## 4 Use

Two commands build and check everything on a fresh machine, and a third runs the crossings outside CI.

| Command | Action |
|---|---|
| `make` | synthesises the sequencer, writes its cells, cosim and ready views into build/, draws lf_core into build/lf_core.gds and runs the channel bench at the typical corner |
| `make test` | runs the Tcl measurement tests, the sequencer's RTL test, `signoff run signoff/lf_core.toml` and `signoff run signoff/lerlogfilter.toml` |
| `make -j2 crossings` | runs the block decks of benches/blocks/ at the specification's corners and at the crossings of flow/crossings.toml, outside CI; `make crossings-seqblock` and `make crossings-tones` run those sign-off benches at the crossings named in CROSSING_CORNERS |

The project needs the `signoff` tool, which judges every row of the specification in signoff/lerlogfilter.limits.toml against the benches in benches/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list in signoff/pending, with its reason. `.ci/run` installs what is missing, prints the pending list and calls `make test`. The whole-channel benches at three corners and the 60 mismatch runs of tones and dcgain make a clean-clone `.ci/run` take 52 minutes of wall time and 368 CPU minutes on 8 cores with the drawn core, which misses the aim of 30 minutes for the whole CI, for the reason given in doc/failures/simulation-cost.md. That run ended in SIGNOFF PASS for lf_core and SIGNOFF FAIL for lerlogfilter, because the channel, tones, dcgain, thd and stress decks stopped at the fast corner and wake_iso_ripple missed at slow (doc/failures/fast-corner-release-stop.md). The other tools are ngspice, Magic, Yosys, Icarus Verilog and tclsh with tcllib, and the IHP SG13G2 PDK under $PDK_ROOT.
