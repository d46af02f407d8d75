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

The figures below come from schematic simulations, because nothing is drawn yet. Each names its run: `sim BENCH` stands for `signoff sim signoff/lerlogfilter.toml BENCH --samples 0` at the corners given, and the block decks in benches/blocks/ are hand-run. The sign-off ends in SIGNOFF OPEN, and every row that is missed or not measured stands in signoff/pending with its reason.

The main figures are listed in the following table.

| Figure | Typical | Slow | Fast | Run |
|---|---|---|---|---|
| channel rejection, 1 kHz over 32 kHz | 21.2 dB | not measured | 19.3 dB | sim channel |
| -3 dB frequency, 10% multitone | 6.73 kHz | not measured | 8.59 kHz | signoff run on a clean clone, tones bench |
| -3 dB frequency under mismatch, samples that ran through | 5.57 to 7.86 kHz (8) | 4.23 to 6.28 kHz (5) | 7.43 to 9.76 kHz (8) | as above |
| DC current gain | 0.18 dB | not measured | 0.08 dB | sim dcgain |
| THD, 1 kHz at 80% | -42.6 dBc | not measured | -44.0 dBc | sim thd |
| wake-up settling, 0.5·I0 input | 138 µs | not measured | not measured | sim wake |
| input path at the end of the bias phase, over its final value | 1.02 | not measured | not measured | sim wake |
| settling after pd asserted in the bias phase | 141 µs | not measured | not measured | sim wake_pd_again |
| settling after vdd, then vdd_d | not measured | not measured | 153 µs | sim wake_vdd_first |
| output step over input step, iso held, 30 fF on each core node | 1.015 to 1.016 | 1.009 to 1.010 | 1.015 | sim wake_iso |
| output swing after the step, iso held | 0.21% | 0.29% | 0.06% | sim wake_iso |
| input-referred noise, 100 Hz to 10 kHz, 27 and 70 °C | 106.6 and 112.0 pA | 115.3 and 120.9 pA | 100.7 and 106.0 pA | sim noise |
| Floquet exponent, 5 kHz tone at 80% | -28,900 /s | -25,500 /s | -27,700 /s | sim floquet |
| largest HBT collector-emitter voltage | 1.13 V | not measured | 1.38 V | sim stress |
| least phase margin of every loop | 58.3° | 56.6° | 60.1° | sim loops |
| enabled current, both supplies, less the kit cells' idle current | 1.21 µA | | | sim supply |
| power-down current, clk running and vdd_d at 0 V, 70 °C | | | 4.22 and 3.68 nA | sim pdown |
| PTAT bias 50 µs after release or ramp, over a forced reference | 1.000 | 0.999 to 1.000 | 1.000 | sim startup |
| follower offset, three sigma, followers 1 and 2 | | 6.1 and 6.6 mV | | benches/blocks/pre.sp, 100 samples |
| lf_in current error at the end of the bias phase | 0.15% | 0.04% | 0.07% | benches/blocks/input.sp |

The sequencer views are used as listed in the following table. All three are written by the Makefile from the one Yosys netlist.

| View | File | Benches |
|---|---|---|
| cells | build/lf_seq_cells.spice | pdown, seqblock |
| cosim | build/lf_seq_cosim.spice | channel, wake and its cases, tones, dcgain, thd, stress, headroom, supply |
| ready | build/lf_seq_ready.spice | noise, floquet |

The CPU time of each bench at the typical corner, one thread, is listed in the following table. Each was measured by `time` on `sim BENCH` while other simulations shared the machine, so the figures are upper bounds. The whole-channel transients miss the budget of 120 s, for the reason given in doc/failures/simulation-cost.md.

| Bench | CPU time (s) | Bench | CPU time (s) |
|---|---|---|---|
| wake | 164 | tones | not measured alone |
| channel | 190 | dcgain | under 217, three corners at once |
| thd | 231, with the former 2 µs step | stress | 169 |
| wake_iso | 89 | wake_vdd_first | 256 |
| wake_pd_again | 303 | wake_vddd_first | stops at 24 µs |
| supply | 140 | headroom | over 300 at slow, the only corner it runs at |
| noise | about 50 a run, two temperatures in parallel | floquet | 133 at typical, 83 at slow, 115 at fast, under load from other runs |
| loops | 61 | startup | 35 (44 at slow, 35 at fast) |
| pdown | 102 at fast | seqblock | 332 |

The block benches in benches/blocks/ are hand-run decks. Copy the kit's libs.tech/ngspice/.spiceinit into the folder they run from and set PDK=ihp-sg13g2.

## 4 Use

Two commands build and check everything on a fresh machine.

| Command | Action |
|---|---|
| `make` | synthesises the sequencer, writes its cells, cosim and ready views into build/ and runs the channel bench at the typical corner |
| `make test` | runs the Tcl measurement tests, the sequencer's RTL test and `signoff run signoff/lerlogfilter.toml` |

The project needs the `signoff` tool, which judges every row of the specification in signoff/lerlogfilter.limits.toml against the benches in benches/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list in signoff/pending, with its reason. `.ci/run` installs what is missing, prints the pending list and calls `make test`. The whole-channel benches at three corners and the 60 mismatch runs of tones and dcgain make a run of about an hour on 8 cores (estimate from the CPU times in section 3). The other tools are ngspice, Yosys, Icarus Verilog and tclsh with tcllib, and the IHP SG13G2 PDK under $PDK_ROOT.
