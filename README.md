# lerlogfilter

lerlogfilter is a second-order log-domain current-mode low-pass filter for a hearing-instrument SoC, built as a hard macro on IHP SG13G2. Its core is Frey's filter: two coupled translinear loops of compound npn13G2 transistors and two MIM capacitors, tuned to an 8 kHz Butterworth response. A PTAT bias cancels the thermal voltage from the cutoff, and the macro draws about 2 µA. A power-down pin and a clocked wake-up sequence bring it up with its capacitors already at their operating point.

## 1 Block diagram

The signal path and its control are shown below.

    iin ─► lf_in ─► lf_core (loops, C1, C2) ─► lf_out ─► iout ─► next stage
             ▲          ▲   ▲                     ▲
           IA│        I0│   │iso, c1_top, c2_top│IA
             └── lf_src ◄── lf_bias    lf_pre ◄───┘
                               ▲          ▲
                               └─ lf_lshift ◄── lf_seq ◄── pd, clk

The blocks are listed in the following table.

| Block | File | Function |
|---|---|---|
| lf_core | circuits/lf_core.spice | loop 1 of six compound devices, loop 2 as a translinear divider, C1 and C2 with fixed and switched parts, power-down clamps |
| lf_bias | circuits/lf_bias.spice | ΔVBE PTAT reference with rppd, start-up, boost branch, cascode biases |
| lf_src | circuits/lf_src.spice | cascoded PMOS copies of I0 and IA |
| lf_in | circuits/lf_in.spice | regulated common-gate input, IA sink, input mirror |
| lf_out | circuits/lf_out.spice | folded output mirror and IA subtraction |
| lf_pre | circuits/lf_pre.spice | precharge followers for the switched capacitors |
| lf_lshift | circuits/lf_lshift.spice | non-latching level shifter from vdd_d to vdd |
| lf_seq | rtl/lf_seq.sv | wake-up sequencer, synthesised onto the kit's cells |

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
| pd | vdd_d logic, high = power-down, asynchronous | |
| clk | vdd_d logic, 1.0 MHz | |
| ready | vdd_d logic, high once the wake-up has ended | |

## 3 Results

RESULTS_TABLE

## 4 Use

Two commands build and check everything on a fresh machine.

| Command | Action |
|---|---|
| `make` | synthesises the sequencer into build/lf_seq.spice and runs the channel bench at the typical corner |
| `make test` | runs the Tcl measurement tests, the sequencer's RTL test and `signoff run signoff/lerlogfilter.toml` |

The project needs the `signoff` tool, which judges every row of the specification in signoff/lerlogfilter.limits.toml against the benches in benches/. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item stands on the pending list in signoff/pending, with its reason. The other tools are ngspice, Yosys, Icarus Verilog and tclsh with tcllib, and the IHP SG13G2 PDK under $PDK_ROOT.
