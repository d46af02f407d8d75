# Floating boost drain stopped mismatch samples

## Symptom

Two mismatch samples of the last sign-off run stopped with "timestep too small", naming Q1_0 of lf_bias: sample 1 at the typical corner at 37.3 µs and sample 10 at the fast corner at 61.2 µs, in both the tones and the dcgain decks (schematic). The nominal runs and the other 28 samples ran through.

## Cause

In lf_in the boost current of Mbi (0.9/100 µm, gate on boost_b) reaches ireg through the follower Mbu at the node bd, which had only its 5 fF wire load and two junctions. When boost falls at 37.04 µs, boost_b rises by the full supply, and the gate-drain capacitance of the 90 µm² channel lifts bd with it. Mbi is then off, and Mbu is off because the comparator holds cmp low, so bd has no path to either rail. In a hand rerun of the typical sample with bd saved (the run folder with the start-up file copied in, schematic), bd rose from 3.3 V to 6.5 V within 3 ns of the edge and stayed there. The fast sample's bd sat at 3.91 V, above its 3.6 V supply, from the boost edge on, and the run stopped 180 ns after pre fell at 61.04 µs. Like the floating nodes described in the note on power-down, such a node has only leakage to a rail, and Newton's method fails on it when a large current moves elsewhere. The mismatch draw only decides where cmp and bd settle, and with them which event ends the run.

## Fix

Two minimum PMOS switches in series, Mbk with its gate on boost and Mbke with its gate on en_b, tie bd to vdd while boost is low and en is high. While boost is high they are off and the boost path is unchanged. A first version with Mbk alone drew 133 µA in power-down, because there cmp holds Mbu on into ireg, which is clamped to vss, and the lf_in block bench (benches/blocks/input.sp, typical, schematic) showed it as an input current of 132,808 nA in power-down against 0.13 nA. With Mbke that bench gives 0.16 nA at typical and 0.22 nA at fast (0.13 and 0.18 nA before), and the steps after boost falls are 0.023% of ireg, 0.41% of the core input current and 0.041% of I0 at typical (0.023%, 0.41% and 0.045% before) and 0.016%, 0.43% and 0.12% at fast (0.023%, 0.41% and 0.076% before). At slow the bench stops at 14.25 µs with and without the change. Both failing samples were rerun by hand to past the point where they stopped, with the first version's Mbk added at mm_ok = 0 so that every other device kept its draw: the typical sample to 40 µs and the fast sample to 62 µs, with no stop. In the typical sample bd now peaks at 3.97 V for the length of the edge and then sits at vdd.

## Remaining stops

The whole channel at the typical corner still stops in some mismatch runs (`signoff sim signoff/lerlogfilter.toml tones dcgain --corner typical --samples 3`, schematic). With Mbk alone (run build/mm_x), tones sample 3 stopped at 37.28 µs and dcgain samples 2 and 3 at 37.05 and 37.28 µs. With Mbk and Mbke (run build/mm_y), tones and dcgain sample 1 stop at 37.28 µs and the other four runs go through. Each device added in lf_in changes the draws of every later device, so these are other draws than the two above.

Every stop falls on the clock edge where boost falls and pre rises (37.04 µs), or 0.24 µs later, where the delayed copy of pre_b in the lf_pre control crosses its inverter just before Sout closes. A hand rerun of the first run's tones sample 3 with every node saved shows no node outside the rails other than bd, at 3.97 V for the length of the edge, and d1 in the lf_pre control, which dips to −0.32 V as pre_b falls. The followers track their core nodes, and the supply current is 16 to 19 µA with both tails on. The same sample ran through to 40 µs with the largest time step cut from 2 to 0.5 µs. With Mbk's gate tied to vdd, which keeps every draw, it stopped at 2.80 µs instead, naming Q8t of the core at the pd release, while dcgain sample 2 ran through to 250 µs. The remaining stops therefore depend on the step sequence and on small changes of the netlist, as the note on power-down floating nodes describes for the earlier stops, and no circuit cause has been found for them yet. Moving the start of the precharge one clock cycle after the fall of boost would separate the two events.
