Design review
=============

1 Findings
----------

The plan was reviewed before design work. Each finding is listed in the following table with the fix as built and the bench case or row that covers it. A covering case marked *not built* has no bench yet and stands in signoff/pending. Every run named here is a simulation of the schematics, with lf_core from its extracted layout where the row names the whole channel.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 1
     - Loops and capacitors returned to vss put the fourth junction above 2.5 V at the slow corner, or an emitter at 0 V where no sink works.
     - blocks every row
     - Q1, Q8 and the lower plates of C1 and C2 return to a lifted node one junction above vss. The output is folded.
     - headroom row (slow), stress row
   * - 2
     - A single npn13G2 instance per junction gives about 25% DC gain and 26% cutoff spread for one sigma.
     - blocks mismatch rows
     - 64 repeated instances per junction of both loops (128 for Q6), 16 and 128 in the ΔVBE cell, no m=.
     - dcgain_mismatch and f3db_mismatch rows, 10 samples a corner
   * - 3
     - An 80% tone from 100 MΩ ∥ 1 pF into a mirror input loses signal to the resistor and drives harmonics into it.
     - blocks thd
     - Regulated common-gate input holding the pin near 0.5 V.
     - thd row at every corner; loops row, input regulation case (85.6° at typical, benches/loops.sp)
   * - 4
     - A fixed 40 nA amplitude is 114% of IA at the slow corner, and a fixed-bias load cuts off at the fast corner.
     - blocks thd
     - The load is a second section's input with its own PTAT bias, and every bench scales its stimulus from the IA that the load's source measures at the corner.
     - thd, channel and tones rows at every corner
   * - 5
     - A free-running clock into a synchroniser and a clock gate draws about 86 nA in power-down, which an RTL model would hide.
     - blocks idd_pd
     - The sequencer sits on vdd_s, which lf_dsw switches off and discharges while pd is high, so clk reaches only unpowered gates. The cells view of lf_seq is simulated wherever a supply current is measured.
     - idd_pd row with clk running and with vdd_d at 0 V (benches/pdown.sp, cells view)
   * - 6
     - With C1 and C2 isolated, the core ran on parasitics whose difference sets Q, and oscillated.
     - blocks wake
     - About 6% of each capacitor stays on the core side in the ratio C2/C1.
     - wake_iso bench, iso held with 30 fF added to n_c1 and to n_c2 in turn (rows wake_iso_gain and wake_iso_ripple)
   * - 7
     - At the slow corner the PMOS gates on vbp take 25 to 50 µs to charge from a 41 nA reference.
     - blocks wake, startup
     - Reference at 4·I0 with 1:4 copies, a driven PTAT loop and a boost branch while boost is high, 32 cycles long (finding 16).
     - startup row; wake row
   * - 8
     - The follower offset acts on a node at 1.5·I0, and the two followers shared 5 µA.
     - degrades wake margin
     - One follower per capacitor with its own tail, large input pair for a low offset.
     - wake row
   * - 9
     - A latching level shifter keeps the analog part on when vdd is up and vdd_d is not.
     - blocks pd
     - Non-latching shifters whose output is low with their input or vdd_s low. pre and iso pass their shifters only while en is high (lf_lshift_en).
     - idd_pd row with vdd_d at 0 V; seqblock rows; wake_vdd_first and wake_vddd_first benches
   * - 10
     - A cascoded source with both devices in strong inversion needs about 0.76 V.
     - blocks headroom
     - Cascode in weak inversion with its gate from a replica of the main device's VDS.
     - headroom row (slow)
   * - 11
     - Shared reference noise is weighted by \|1 − 1/H\|² at the output, and the budget reached 68 to 71 pA.
     - degrades noise margin
     - Reference at 4·I0 with 1:4 copies.
     - noise row, 27 and 70 °C

2 Findings on the first cut
---------------------------

The first cut's netlists were read and its whole channel was run with the sequencer's outputs driven from sources. Each finding is listed in the following table with the fix as built and the run that covers it. The runs are `signoff sim signoff/lerlogfilter.toml BENCH --corner typical` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 12
     - The harness gated its clock with a B-source, but the pulse source kept a breakpoint at every edge for the whole run.
     - blocks the CPU budget
     - Every clock stops at its source (the pulse count of PULSE). The whole-channel decks start from the power-down operating point, so no supply ramp is simulated where it is not the case under test.
     - CPU time of each bench at typical, in the README
   * - 13
     - The 54 kit cells doubled the cost of every Newton iteration, and the channel deck stopped at 16.5 µs.
     - blocks every whole-channel row
     - Three views of lf_seq, all written by the Makefile from the one Yosys netlist: cells (kit transistor cells), cosim (the gate netlist in Icarus through d_cosim) and ready (tie cells in the state after the wake-up).
     - channel_typical row (cosim view); pdown and supply benches (cells view); noise and floquet benches (ready view)
   * - 14
     - The sequencer's cells leak 260 nA from vdd_d in power-down at the fast corner.
     - blocks idd_pd
     - lf_dsw switches vdd_s off and discharges it while pd is high; the shifters take vdd_s as their low supply.
     - idd_pd row at fast and 70 °C, clk running and vdd_d at 0 V (benches/pdown.sp)
   * - 15
     - i_reg stayed near 0 V for about 100 µs after en and then slewed at I0/2, so the input path was off for about 230 µs.
     - blocks wake
     - The pin is clamped in power-down, and a follower lifts i_reg from the boost current until a replica of the input device sees the pin within 25 mV of its level (doc/input.md).
     - wake bench, figure wake.input_ratio (row wake_input_path); benches/blocks/input.sp at each corner
   * - 16
     - lf_bias settles in 27.4 µs at the slow corner, against a 16-cycle boost phase.
     - blocks wake
     - 32 bias cycles in lf_seq.
     - wake row; seqblock row seq_phases
   * - 17
     - Seven 10% tones reached a composite peak of up to 70% of IA, and their second-order products fell on other tones.
     - hides an f3db miss
     - Seven tones at odd multiples of 1 kHz with Schroeder phases, composite peak 10% of IA.
     - f3db rows (benches/tones.sp)
   * - 18
     - The divider's arrays of 32 instances gave about 6% DC gain spread for one sigma.
     - degrades dcgain_mismatch
     - The divider's arrays are as large as loop 1's: 64 instances for Qx, Qy and Qz, 128 for Q6.
     - dcgain_mismatch row, 10 samples a corner
   * - 19
     - cap_cmim has no bottom-plate capacitance, and the lift estimate was 40 fF.
     - degrades wake and f3db
     - The lift wire load was 235 fF, the Metal5 area of about 27,000 µm² at 7.1 aF/µm² and its routing. lf_core is now drawn, and every whole-channel bench simulates its extracted netlist in place of the estimate.
     - wake and tones rows on the extracted core; lf_core sign-off (DRC, LVS, core bench)
   * - 20
     - i_reg needed about 180 nA from the first cycle to reach its level within the bias phase.
     - blocks wake
     - As finding 15. The follower runs from the boost current of its own long PMOS, which does not depend on lf_bias.
     - as finding 15
   * - 21
     - A Floquet tone above f0 and two separate runs left the state far from 80% and above the numerical floor.
     - hides a loss of damping
     - Two equal channels in one deck from the ready view's operating point, one disturbed by a short current pulse, a 6 kHz tone below f0, tightened tolerances.
     - floquet row (benches/floquet.sp)
   * - 22
     - Follower offsets of opposite sign need each offset below 0.6 mV at three sigma.
     - degrades wake margin
     - Not met. The mismatch run gives 6.1 and 6.6 mV at three sigma (doc/pre.md). A follower that meets it moves too much charge through the core node, so the wake-up scheme must change first (doc/failures/follower-offset.md).
     - benches/blocks/pre.sp, slow, 100 samples, outside CI; wake row
   * - 23
     - No bench could fail on the sequencer's behaviour on its switched supply.
     - hides a wake-up logic miss
     - Block bench of lf_dsw, the cells view and the four shifters; runt filter in lf_dsw.
     - seqblock rows seq_vdds_at_reset, seq_flops_reset, seq_shifters_in_pd and seq_phases at every corner
   * - 24
     - Without its own input, boost would follow en and stay on.
     - degrades the current margin
     - boost has its own shifter and port on lf_bias and lf_in, low in the ready view.
     - supply bench, row supply_boost_off

The review of the measured design raised one finding on the model, given in the following table. Its second half, the sizing of the fixed capacitor parts, belongs to the wake-up and is still open.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - 35
     - A model fed I0, C1, C2 and a base-emitter parasitic reads about 15% above the transistors' cutoff.
     - blocks model_f3db
     - The model takes the node capacitances of n_c1 and n_c2 from a block run of the powered-down core, and the sink and divider ratios from the DC operating point of lf_in, lf_core and lf_out on the corner's I0. The ratios, not the capacitance, carry most of the gap (doc/failures/model-cutoff-gap.md).
     - model_f3db row at every corner (model bench)

3 Earlier wake-up cases
-----------------------

Four cases were raised on the first cut's wake-up before the findings above. They are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - A
     - The isolated core cannot charge its fixed capacitors within the precharge phase.
     - blocks wake
     - With the lifted node both plates of each capacitor move together, so a capacitor holds tens of millivolts, not 1.3 V. iso is raised with bias_en, so the core settles on its fixed parts through bias start-up and precharge.
     - wake row
   * - B
     - The startup row passes when the bias never starts, because it divides by its own final value.
     - hides a dead macro
     - The startup bench divides by a reference run that is forced into conduction, and also prints each run's final value over that reference.
     - startup row
   * - C
     - Noise and Floquet rows judged on the schematic core, not the extracted one.
     - hides a binding miss
     - lf_core is drawn, passes DRC and LVS, and both rows run on its extracted netlist. The noise row stays pending, and at 70 °C its operating point does not converge on the extracted core.
     - noise and floquet rows on the extracted core
   * - D
     - vdd rising after pd is released loses the precharge and raises ready early.
     - blocks wake
     - The pin table requires pd to stay high until both vdd and vdd_d are in range.
     - wake_vdd_first and wake_vddd_first benches

4 Corner crossing case
----------------------

One case was found at a crossing of the specification's ranges. It is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - E
     - THD −39.3 dBc at the slow process and passives, 70 °C: lift's swing drives the stack's capacitance to vss.
     - blocks thd
     - 2·I0 from lf_src into lift, Qlift doubled, MIM 3.7% smaller.
     - thd_slow_hot row
