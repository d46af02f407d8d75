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

Q = 1/√2 needs C2/C1 = 2 + √3 = 3.732. The core uses C1 = 8.46 pF (0.51 pF fixed and four 1.99 pF units behind the isolation switch) and C2 = 31.7 pF (1.90 pF fixed and fifteen units), a ratio of 3.75 and Q = 0.704. With I0 = 50 nA at 27 °C and 2·nf·UT = 52.6 mV, the equation gives f0 = 9.2 kHz (hand calculation, no parasitics). The schematic's cutoff lies 14% below the hand calculation, both with these values (7.90 kHz, tones bench at the typical corner) and with the first cut's 9.99 pF and 37.4 pF (6.73 kHz against 7.8 kHz), so the units were scaled by the measured ratio to centre the cutoff in the specification's range of 6.0 to 10.5 kHz. The cause of the 14% has not been isolated yet. The fixed parts keep the same ratio, so the core stays a Butterworth section while the switched parts are isolated during the wake-up.

I0 is proportional to absolute temperature, and the ΔVBE cell that sets it uses the same nf as the core's junctions, so UT and nf cancel from ω0. What remains is the temperature coefficient of the rppd resistor and of the MIM capacitors.

## 6 Parasitics

The junction capacitance of a 64-instance array (about 0.15 pF, estimated from the kit's model card) sits at each diode node. At the troughs of an 80% tone it carries a current that is no longer a product of collector currents, which adds distortion that grows with frequency. The Kuijstermans paper, Section 3.2, equations (7) and (8), gives the first-order effect of such a parasitic: a lower pole and an added zero.
