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

The figures below are the ones measured so far. Each names the run that made it, and every one comes from a schematic simulation, because nothing is drawn yet. The sign-off itself ends in SIGNOFF OPEN: the whole-channel transient does not yet run through, so every row that needs it stands in signoff/pending with its reason.

| Figure | Value | Run (schematic) |
|---|---|---|
| I0 at typical, slow, fast | 49.98, 41.43, 63.35 nA | benches/blocks/bias.sp at each corner |
| I0 at 0, 27, 70 °C (typical) | 45.45, 49.98, 57.15 nA | benches/blocks/bias.sp |
| lf_bias and lf_src current (typical) | 0.831 µA | benches/blocks/bias.sp |
| bias settling after en, typical, slow, fast | 18.3, 27.4, 29.5 µs | benches/blocks/bias.sp |
| PTAT bias 50 µs after release or ramp, over a forced reference | 1.00 (typical) | `signoff sim signoff/lerlogfilter.toml startup --corner typical` |
| DC current gain of lf_in, lf_core, lf_out | 0.998 | benches/blocks/core.sp (typical, bias currents from bench sources) |
| THD, 1 kHz at 80% | -43.9 dBc | benches/blocks/core.sp, as above |
| power-down current, fast, clk running and vdd_d at 0 V | 4.32 and 3.77 nA | `signoff sim signoff/lerlogfilter.toml pdown --corner fast` |
| level shifter delay and static current with the input high, typical | 1.5 ns, 5.9 nA | benches/blocks/lshift.sp |
| whole channel (channel_typical row) | not measured | benches/channel.sp, stops at the first clock edges after pd release |

The block benches in benches/blocks/ are hand-run decks. Copy the kit's libs.tech/ngspice/.spiceinit into the folder they run from and set PDK=ihp-sg13g2.

## 4 Use

Two commands build and check everything on a fresh machine.

| Command | Action |
|---|---|
| `make` | synthesises the sequencer, writes its cells, cosim and ready views into build/ and runs the channel bench at the typical corner |
| `make test` | runs the Tcl measurement tests, the sequencer's RTL test and `signoff run signoff/lerlogfilter.toml` |

The project needs the `signoff` tool, which judges every row of the specification in signoff/lerlogfilter.limits.toml against the benches in benches/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list in signoff/pending, with its reason. `.ci/run` installs what is missing and calls `make test`. Its last run on a clean clone took 166 s on an 8-core machine and ended in SIGNOFF OPEN. The other tools are ngspice, Yosys, Icarus Verilog and tclsh with tcllib, and the IHP SG13G2 PDK under $PDK_ROOT.
