# Falling boost edge kicked the bias

## Symptom

When boost fell at the end of the bias phase, I0 dropped to zero for about 50 ns and then rose 14% above its final value, and it took about 10 µs to return (typical, +12% at slow, +14% at fast). The core input current followed it up by 13%. After that was mended, the first boost path of lf_in still moved I0 by 2 to 5% at the same edge.

## Cause

In lf_bias the boost edge drove the gate of XMb, a 0.3/300 µm device, whose channel charge went into the start-up pull on vbp. In lf_in the comparator's reference, a copy of the I0 source, was first switched at its drain, so its gate charge changed on vbp when it turned off. Switched at its gate instead, the switch that restores its gate to vdd overlapped with the one from vbp during the 10 ns edge and briefly tied vbp to vdd.

## Fix

In lf_bias, boost now drives the gate of the small switch XMbe and en that of the long XMb. In lf_in, the reference is switched at its gate, and the switch that pulls its gate to vdd is a weak 0.3/20 µm device. The step in I0 after boost falls is now below 0.1% at every corner.

The figures come from schematic simulations of benches/blocks/input.sp and of a scratch deck with lf_bias and lf_src alone, at the typical, slow and fast corners.
