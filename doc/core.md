# lf_core: loop and capacitor equations

## 1 Circuit

The core is Frey's second-order low-pass built from compound npn13G2 devices. Each compound device is two junction arrays of 64 instances in series that carry one current, so its base-emitter voltage is 2·UT·ln(I/Is) with the slope 2·nf·UT of the kit's model. The node names below are those of circuits/lf_core.spice.

The devices of loop 1 are listed in the following table.

| Device | Connection | Current |
|---|---|---|
| Q1 | diode from the input node a down to the lifted node | Iin (class-A input) |
| Q2 | follower from a down to b | I2 |
| Q3 | diode from d down to b, fed by I0 | I0 |
| Q4 | follower from d down to c1 | I4 |
| Q7 | diode from f down to c1, fed by I0 | I0 |
| Q8 | output device from f down to the lifted node | Iout |

C1 sits between c1 and the lifted node and C2 between b and the lifted node. The node c1 is pulled down by 2·I0, and b by the collector of Q6 only. Every loop through the lifted node crosses it twice, so its own swing drops out of every equation.

The lifted node returns to vss through Qlift, 128 instances, which carries the loop currents of Q1, Q8, C1 and C2 and a further 2·I0 from lf_src. The loops do not need that current, but without it lift swings with the sum of Iin and Iout, and every node of the stack with it (section 6).

The sink Q6 cannot be a compound device, because b rests one junction above vss. Loop 2 is therefore a translinear divider of single junctions referred to vss. Q4's collector current is copied by a PMOS mirror into the collector of Qz, whose emitter drives the base of Q6. Mz closes a local loop round Qz, so Qz carries exactly the copy of I4 and the base current of Q6 never enters the product. Qx and Qy carry I0 each, and Q6 has twice the instances of Qx, Qy and Qz.

## 2 Loop equations

Loop 1 runs Q1, Q2, Q3, Q4, Q7, Q8. Q1, Q3 and Q7 are crossed in one direction and Q2, Q4 and Q8 in the other, so with KCL at c1 (Q4 and Q7 enter, C1 and 2·I0 leave) the Mulder paper's equation (8) holds:

    Iin · I0 · I0 = I2 · (IC1 + I0) · Iout

Loop 2 runs Qx, Qy against Qz, Q6. With the area factor of Q6 it gives I6 · I4 = 2 · I0 · I0. KCL at b (Q2 and Q3 enter, C2 and Q6 leave) gives I6 = I2 + I0 − IC2, which is the paper's equation (9):

    2 · I0 · I0 = (IC1 + I0) · (I2 + I0 − IC2)

## 3 Capacitance currents

The capacitance current of a capacitor-junction loop is C·UT times the sum of the relative derivatives of its collector currents, by the Mulder paper, Section IV, equation (7). Junctions with a constant current drop out. C1 closes a loop with Q7 and Q8, and C2 closes one with Q3, Q4, Q7 and Q8, so with compound devices (2·UT):

    IC1 = C1 · 2UT · İout / Iout
    IC2 = C2 · 2UT · ( İC1 / (IC1 + I0) + İout / Iout )

These are the paper's equations (10) and (11).

## 4 Transfer function

Let τ1 = 2UT·C1/I0, τ2 = 2UT·C2/I0 and z = Iout + τ1·İout. Equation (10) gives IC1 + I0 = I0·z/Iout, equation (8) then gives I2 = Iin·I0/z, and equation (11) becomes IC2 = I0·τ2·ż/z. Substituting these into equation (9) and multiplying by z/I0 gives

    2 · Iout = Iin + z − τ2 · ż

and with z replaced

    C1·C2·(2UT)²·Ïout + (C2 − C1)·2UT·I0·İout + I0²·Iout = I0²·Iin

which is Frey's equation, the Mulder paper, Section V, equation (13). Hence

    ω0 = I0 / (2UT·√(C1·C2)),    Q = √(C1·C2) / (C2 − C1)

## 5 Capacitor values

Q = 1/√2 needs C2/C1 = 2 + √3 = 3.732. The core uses C1 = 7.90 pF (a 0.24 pF fixed part and four 1.91 pF units behind the isolation switch) and C2 = 30.5 pF (1.83 pF fixed and fifteen units), a ratio of 3.87 and Q = 0.686. With I0 = 50 nA at 27 °C and 2·nf·UT = 52.6 mV, the equation gives f0 = 9.7 kHz (hand calculation, no parasitics). The transistors' cutoff lies about 20% lower, 7.8 kHz in the tones bench at the typical corner, partly because the operating currents of loop 2 lower ω0 and Q, as the failure note on the model's cutoff gap shows, and the units are sized from the measured cutoff so that the corners fall inside the specification's range of 6.0 to 10.5 kHz. Since lift carries its own bias, the capacitance of n_c2 and n_c1 to vss (junctions of Q6 and of the sink, switches and wiring) adds to C2 and C1 in full. The fixed parts at first kept the same ratio, so that the core would stay a Butterworth section near 17·f0 while the switched parts are isolated during the wake-up. On the extracted core that section peaked by 1.40 at 20 kHz at the slow corner, because the poles of the junction arrays lie near it, so C1's fixed part is half that value, which damps it (doc/failures/iso-state-ringing.md).

I0 is proportional to absolute temperature, and the ΔVBE cell that sets it uses the same nf as the core's junctions, so UT and nf cancel from ω0. What remains is the temperature coefficient of the rppd resistor and of the MIM capacitors.

## 6 Parasitics

The junction capacitance of a 64-instance array (about 0.15 pF, estimated from the kit's model card) sits at each diode node. At the troughs of an 80% tone it carries a current that is no longer a product of collector currents, which adds distortion that grows with frequency. The Kuijstermans paper, Section 3.2, equations (7) and (8), gives the first-order effect of such a parasitic: a lower pole and an added zero.

Capacitance from a stack node to a node that does not follow it carries a current that no loop equation accounts for. The largest such parts are the collector-base capacitance of the follower tops Q2t, Q4t and Q8t, whose collectors the cascodes hold while their bases swing, the collector-substrate junctions (cjcp, 1.5 fF an instance at zero bias in the kit's model card) and the wiring to vss. All the stack nodes ride on lift. If Qlift carried only the loop currents, lift would swing 75 mV peak to peak with an 80% tone and the core nodes 190 mV, which takes the THD over −40 dBc at the slow process and passives at 70 °C. The 2·I0 of lf_src cuts lift's swing to about a third, and the rest of the nodes' swing is the logarithm of their own currents (doc/failures/thd-slow-hot-lift-swing.md).

## 7 Mismatch

### 7.1 How the kit draws a sample

A mismatch sample uses the kit's mismatch sections of each corner library together with a seed (`.option seed`). These sections hold every global process parameter at the corner's value, so a sample moves no process parameter, sheet resistance or MIM capacitance as a whole, and only the local draws of each instance differ. The local draws are listed in the following table.

| Device | Local draw per instance | Size in this design |
|---|---|---|
| npn13G2 | area factor with a sigma of 10%, whatever Nx, applied to every current of the model | 2.5 mV of VBE for one instance, 0.32 mV for an array of 64 |
| sg13_hv_nmos | threshold 7 mV·µm/√(W·L), mobility 0.5%·µm/√(W·L), W and L 3 nm each | 1.6 mV on a 1/20 µm device |
| sg13_hv_pmos | threshold 4.5 mV·µm/√(W·L), mobility 0.4%·µm/√(W·L), W and L 3 nm each | 0.42 mV on a 1.5/75 µm lf_src unit |
| rppd | sheet resistance 1.5%·µm/√(W·L), W and L by about 0.01 µm, less on large devices | about 0.1% on the 265 kΩ resistor |
| cap_cmim | area 1%/√(W·L in µm²) | 0.03% on a 35.67 µm unit |

The rppd draw has a mean of one sigma, not zero, because the kit's number of sigmas is gauss(1, 1). That bias is 0.1% and moves nothing here. Repeating an instance averages its draw, while m= shares one draw and a larger Nx draws the same 10%, as the kit notes say.

### 7.2 Sources of the spread

The sources were separated in the core block bench (benches/blocks/core_ac.sp), which runs lf_in, lf_core and lf_out on bench bias currents and takes the DC gain and the −3 dB frequency from an .ac analysis at the enabled operating point. For each group, every other device had its draw switched off (mm_ok = 0) in scratch copies of the three netlists, and the group ran with seeds 1 to 10 at the typical corner (schematic). A group draws different values from the full sample, so its sigma is compared with the others and not sample by sample. The bench's nominal figures are 0.05 dB and 8.72 kHz before the change. The following table gives the sigma of each group over the ten samples.

| Group | Devices | DC gain as built (dB) | Cutoff as built (%) | DC gain as tried (dB) | Cutoff as tried (%) |
|---|---|---|---|---|---|
| 2·I0 sink | Mnref, Mnc1a, Mnc1b | 0.379 | 8.41 | 0.192 | 4.12 |
| loop 2 arrays | Qx, Qy, Qz (64), Q6 (128) | 0.243 | 2.61 | unchanged | unchanged |
| loop 1 arrays | Q1 to Q8 and Qlift (64 each) | 0.219 | 0.14 | unchanged | unchanged |
| I4 mirror | Mp4d, Mp4o | 0.147 | 1.74 | 0.093 | 1.07 |
| output mirrors | lf_out | 0.145 | 0.00 | unchanged | unchanged |
| input path | lf_in | 0.050 | 0.12 | unchanged | unchanged |
| cascodes and Mz | Mcc, Mc4, Mco, Mz | 0.001 | 0.01 | unchanged | unchanged |
| capacitors | C1, C2, Cz | 0.000 | 0.01 | unchanged | unchanged |
| all, seeds 1 to 20 | | 0.592 | 9.60 | 0.443 | 6.16 |

The sum of the group variances after the change is 0.43 dB and 5.0%. Twenty samples give a sigma only to about ±16%. The cutoff after the change ranges from 7.57 to 9.73 kHz over the 20 samples, against 7.02 to 10.12 kHz before. A sink of 1/100 µm gave 0.13 dB and 2.80% for the sink alone and 0.40 dB and 4.97% for all groups, but it could not be kept, as section 7.3 explains.

The cutoff is most sensitive where a current is formed as a difference. I4 is the 2·I0 sink less the I0 of Q7, and I2 is 2·I0²/I4 less I0, so an error of the sink is multiplied by about four in the cutoff and by two in the DC gain, with opposite signs. The loop 2 arrays and the I4 mirror enter I2 with a factor of two. Loop 1 and the output mirrors scale the output current only and leave the cutoff alone.

In the whole channel I0 adds its own spread to the cutoff. It was not simulated under mismatch. From the kit's draws it is about 1.4% for one sigma, 1.3% from the area ratio of the 16 and 128 instances of the ΔVBE pair and 0.55% from the share that the driver takes from P1 (Qs, Qg, Qh and the Ph mirror). The lf_src units add about 0.2% each to their copies.

### 7.3 Changes tried

The sink devices were tried at 1/50 µm instead of 1/20 µm and the I4 mirror at 1/40 µm instead of 2/20 µm. They are not in lf_core as built, which keeps 1/20 and 2/20 µm. Together with the replica vbnc of lf_bias and on the extracted core, they gave a wake-up of 179.1 µs and a THD of −41.2 dBc at the typical corner (`signoff sim signoff/lerlogfilter.toml wake thd --corner typical`), and the longer devices broke the drawn core's DRC. Which of these changes slowed the wake-up was not separated. The figures below were taken on the schematic before those runs. A sink of 1/100 µm put five times the original gate capacitance on i0_n, which I0 charges, so n_c1 reached only 0.59 of its final voltage by the end of the bias phase and the whole-channel wake bench did not settle within its 250 µs (typical, schematic, run build/mm_wake). With 1/50 µm the wake bench settles in 123.3 µs, and with the original sink and the other changes in 121.3 µs, against 156.7 µs in the last sign-off run (typical, schematic, `signoff sim signoff/lerlogfilter.toml wake` on copies of this netlist). The input clamp of the note on the floating boost drain is part of both runs. The I4 mirror kept its gate area, since a larger gate lowers its pole and adds second harmonic, as the note on slow mirrors records. With the 1/100 µm sink and the I4 mirror, the core block bench (benches/blocks/core.sp, typical, schematic) gives a THD at 1 kHz and 80% of 0.703% against 0.640% before. A 2/40 µm I4 mirror gave 0.715%, and 1/60 µm output NMOS devices, which took the output mirrors' share from 0.145 to 0.090 dB, raised it to 0.827%, so they were not kept. Doubling the loop 2 arrays (Qx, Qy and Qz of 128, Q6 of 256) moved the nominal cutoff of the block bench down by 4.5%, because the collector-substrate capacitance of Q6 adds to C2, so it was not kept either.

Both changes lower gm/ID. The sink's falls from 10.2 to about 7 /V (hand estimate from the diode voltages at 50 and 51 nA of 1/20 and 1/100 µm devices), which should lower its share of the input-referred noise, the largest after the divider in the input-referred noise datasheet. The noise bench was not rerun.

### 7.4 Whole channel

The figures of this section were taken with the 1/100 µm sink, before the wake bench showed that it could not be kept. The whole channel ran the tones and dcgain benches at the typical corner with the first three mismatch samples (`signoff sim signoff/lerlogfilter.toml tones dcgain --corner typical --samples 3`, schematic, run build/mm_y). The following table compares them with the last sign-off run before the change. A device added in lf_in shifts the draws of every later device, so a sample number names another draw after the change.

| Figure | Before | After |
|---|---|---|
| f3db, nominal (kHz) | 7.90 | 7.83 |
| f3db, samples 1, 2, 3 (kHz) | stopped, 7.06, 10.00 | stopped, 7.40, 8.71 |
| dcgain, nominal (dB) | 0.11 | 0.12 |
| dcgain, samples 1, 2, 3 (dB) | stopped, 0.92, −0.86 | stopped, 0.55, −1.07 |

Sample 3 misses the dcgain row by 0.07 dB. The stopped runs are described in the note on the floating boost drain. Three samples say little about a sigma, and the block bench's 20 samples in section 7.2 are the better measure of lf_in, lf_core and lf_out. The slow and fast corners were not run under mismatch in the whole channel. With the 1/100 µm sink the block bench's nominal cutoff moved by −1.1%, −1.0% and −1.2% at the typical, slow and fast corners (8.63, 8.50 and 8.41 kHz). With the 1/50 µm sink the whole channel gives 7.84 kHz and 0.11 dB at the typical corner (tones and dcgain, nominal, schematic, run build/mm_n). The slow and fast corners and the mismatch samples were not rerun with it.

### 7.5 Open points

The cutoff sigma of 6.2% in the core block bench, about 6.3% with the estimate for I0, is still well above the 1.5% that the spread of the nominal corners leaves for mismatch. The sink (4.1%) and loop 2's arrays (2.6%) are now the largest sources, followed by I0 (1.4%, estimate) and the I4 mirror (1.1%). Halving the loop 2 share needs four times its 320 instances, and Q6's share of them loads C2, so a realisation of loop 2 that does not form I2 as a difference is the better lever. A ΔVBE pair of 64 against 512 instances would halve the pair's share of I0. The DC gain sigma of 0.4 to 0.5 dB is shared by loop 2, loop 1, the output mirrors and the sink, and stays above the 0.3 dB aimed at. Output NMOS devices of 1/60 µm would take 0.05 dB off the output mirrors' share at the cost in THD given in section 7.3.
