# Self-heating back on in the extracted core

## Symptom

With the extracted lf_core in the whole channel, the noise bench at the typical corner gave 100.6 pA at 27 °C, but at 70 °C ngspice reported "The temperature limiting function received NaN", both gmin stepping methods failed, and the operating point was lost (`signoff sim signoff/lerlogfilter.toml noise --corner typical --samples 0`). The same run on the schematic had given 105.3 pA. The tones, channel and stress runs warned of a singular matrix at the lifted node.

## Cause

The schematic gives every npn13G2 selft=0, because each junction dissipates about a nanowatt and self-heating stalls the model near zero current. Magic's netlist carries only nx=1, so the kit's default selft=1 came back for all 1,360 cells of the extracted core.

## Fix

make layout writes build/lf_core_extracted.spice from Magic's netlist with selft=0 added to every npn13g2 line, and both configurations name it as the extracted netlist of lf_core. signoff still matches it to the schematic in its LVS check. The NaN message and the singular-matrix warnings are gone since.

The noise bench's operating point at 70 °C still fails with the extracted core, with every node voltage NaN after gmin stepping. Tying the 208 dummy junctions of the arrays to vss in a hand-edited copy of the deck did not change that. Its cause is open.

Later fix: the noise deck sets gmin to 1e-15 S. With the default 1e-12 S across every junction, Newton's method and gmin stepping ended in NaN at the typical corner and 70 C; with 1e-15 S the operating point converged and gave 105.1 pA (hand run of that run folder, then the clean-clone sign-off run, extracted core). Why 1e-12 S leads to NaN there was not traced.
