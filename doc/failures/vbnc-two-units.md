# Two units on the vbnc replica

## Symptom

With one I0 unit feeding the vbnc replica, vbnc reached its final value only about 28 us after release at the slow corner, because the collector-substrate capacitance of the three 16-instance junctions takes most of the unit's current. The core then started late in the bias phase (hand run of the slow wake deck, schematic core).

## Attempt

Two units in parallel brought vbnc up earlier, and the slow wake-up on the schematic core went from 180.1 to 175.5 us. On the extracted core the same netlist missed the headroom row at the slow corner (2.731 V against 2.7 V), where one unit gives 2.643 V, and the slow wake-up no longer settled within the bench's 250 us (`signoff sim signoff/lerlogfilter.toml headroom wake --corner slow`). The stronger source holds vbnc high as vdd falls, so the cascodes leave the collectors no room under the output mirror's diode.

## Fix

None. vbnc keeps one unit. A replica that starts faster would need less capacitance in its junctions or a start-up pull that ends with the bias phase.
