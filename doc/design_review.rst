Design review
=============

1 Findings
----------

The plan was reviewed before design work, and a second set of cases was raised later. Each finding is listed in the following table with the fix as built and the bench case or row that covers it. A covering case marked *not built* has no bench yet and stands in signoff/pending.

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
     - 64 repeated instances per junction of loop 1, 32 or 64 in the divider, 16 and 128 in the ΔVBE cell, no m=.
     - dcgain_mismatch and f3db_mismatch rows, 10 samples a corner
   * - 3
     - An 80% tone from 100 MΩ ∥ 1 pF into a mirror input loses signal to the resistor and drives harmonics into it.
     - blocks thd
     - Regulated common-gate input holding the pin near 0.5 V.
     - benches/blocks/core.sp (-43.9 dBc at typical); thd row (pending); regulation loop margin is *not built* (loops row)
   * - 4
     - A fixed 40 nA amplitude is 114% of IA at the slow corner, and a fixed-bias load cuts off at the fast corner.
     - blocks thd
     - The load is a second section's input with its own PTAT bias, and every bench scales its stimulus from the IA that the load's source measures at the corner.
     - thd, channel and tones rows at every corner
   * - 5
     - A free-running clock into a synchroniser and a clock gate draws about 86 nA in power-down, which an RTL model would hide.
     - blocks idd_pd
     - pd gates clk at the pin ahead of every flop. The sequencer runs as kit transistor cells in every circuit bench. Its cells alone still leak 260 nA at the fast corner (benches/blocks/seq.sp), so idd_pd is open.
     - idd_pd row with clk running (pending)
   * - 6
     - With C1 and C2 isolated, the core ran on parasitics whose difference sets Q, and oscillated.
     - blocks wake
     - About 6% of each capacitor stays on the core side in the ratio C2/C1.
     - wake row; the case with iso held and 30 fF added to each core node is *not built*
   * - 7
     - At the slow corner the PMOS gates on vbp take 25 to 50 µs to charge from a 41 nA reference.
     - blocks wake, startup
     - Reference at 4·I0 with 1:4 copies, a driven PTAT loop and a boost branch while boost is high. The bias still takes 27.4 µs to settle at the slow corner (benches/blocks/bias.sp), longer than the 16-cycle boost phase, so this finding is still open.
     - startup row; wake row (pending)
   * - 8
     - The follower offset acts on a node at 1.5·I0, and the two followers shared 5 µA.
     - degrades wake margin
     - One follower per capacitor with its own tail, large input pair for a low offset.
     - wake row
   * - 9
     - A latching level shifter keeps the analog part on when vdd is up and vdd_d is not.
     - blocks pd
     - Non-latching shifters whose output is low with their input or vdd_d low. Gating pre and iso by bias_en on the vdd side is *not built*.
     - idd_pd row with vdd_d at 0 V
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
   * - 12
     - The isolated core cannot charge its fixed capacitors within the precharge phase (second review, case 1).
     - blocks wake
     - With the lifted node both plates of each capacitor move together, so a capacitor holds tens of millivolts, not 1.3 V. iso is raised with bias_en, so the core settles on its fixed parts through bias start-up and precharge.
     - wake row
   * - 13
     - The startup row passes when the bias never starts, because it divides by its own final value (second review, case 2).
     - hides a dead macro
     - The startup bench divides by a reference run that is forced into conduction, and also prints each run's final value over that reference.
     - startup row
   * - 14
     - Noise and Floquet rows judged on the schematic core, not the extracted one (second review, case 3).
     - hides a binding miss
     - Not built: the core has no layout yet. Both rows stay pending until the extracted core exists.
     - noise and floquet rows, pending
   * - 15
     - vdd rising after pd is released loses the precharge and raises ready early (second review, case 4).
     - blocks wake
     - The pin table now requires pd to stay high until both vdd and vdd_d are in range. The wake case after supply ramps in both orders is not built and stays pending.
     - pending
