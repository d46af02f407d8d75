# Block bench of the sequencer stops on a NaN in the kit cells

## Symptom

The block bench of lf_dsw, the cells view of lf_seq and the four shifters (benches/seqblock.sp, schematic, typical) stopped with "Timestep too small ... trouble with node clk". With the simulator's default charge and truncation tolerances it stopped at the power-up of vdd_s, at the reset release or at a clock edge, with 0.5 ns clock edges, 10 or 20 ns maximum steps, backward Euler, a larger gmin, rshunt at 1 GOhm or a 1 mV clock low level. With trtol = 1 and chgtol = 1e-16 it still stopped at the first or second clock edge after the reset release for some timelines, whatever the edge rate or clock phase. Where it ran, the cells cost about 6 ms a Newton iteration and 400 to 700 time points a clock edge.

## Cause

With ngdebug set, the simulator reports the solution at node clk as NaN in every Newton iteration from the last accepted point on, down to a step of 1e-19 s. clk is only the first node it checks, so the NaN comes from one of the kit's PSP 103 devices, evaluated at a state it cannot handle. The failing states need a supply with a finite source impedance: the same edge ran through with vdd_s forced by an ideal source or fed through 1 Ohm, and stopped with 30 Ohm or 300 Ohm, with or without the decoupling capacitor. Which edge fails depends on the cells' internal states, for example on how the clock edges in power-down had pushed the floating nodes of the unpowered cells below vss.

## Fix

The bench keeps trtol = 1 and chgtol = 1e-16, as the first cut of the sequencer bench already did, and its clock runs from 1.75 µs on, through power-down, as the pin allows. With that timeline the bench runs at the typical, slow and fast corners and meets its rows. It does not meet the CPU budget: a corner takes 263 to 332 CPU s against 120 s, because every clocked microsecond with the cells powered costs about 30 CPU s. The sign-off run therefore cuts the first wake-up two cycles into the bias phase and ends soon after the second release. The whole wake-up with pd in precharge and the idle state (full = 1) needs about an hour of CPU a corner, beyond the sign-off tool's 30-minute limit for a run. A hand run of it at the typical corner stopped on the same NaN at 30.75 µs, in the bias phase, so the phase lengths and the idle current of the cells view are not measured on transistors. The NaN itself is not removed, and any change to the cells' states can bring it back. The phase lengths of the same gate netlist are checked in Icarus through the cosim view.
