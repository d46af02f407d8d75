# Linear gain boost of the regulation left an offset

## Symptom

A version of lf_in that also tripled the regulation's transconductance while boost was high (a copy of Ma at twice its width and a matching I0 from vbp on ireg) settled quickly during the bias phase, but 0.3% away from the final ireg. When boost fell, the pin moved by 2.6 mV and the core input current rose up to 7% for about 2 µs at the slow corner, in part from the kick on vbp that the note on the falling boost edge describes.

## Cause

The extra current source was a small copy of the I0 unit (0.5/25 µm against 1.5/75 µm), and its error of about 10% shifted the regulated pin voltage while boost was high. The core current follows the pin's slope through its 1 pF, so any offset between the two states shows up as a kick. By estimate, the mismatch of Ma and its copy alone would give about 1% for one sigma.

## Fix

The linear boost was dropped. The follower brings ireg near its operating point and turns itself off, and the regulation settles on its own components, so both states share one operating point.

The figures come from schematic simulations of benches/blocks/input.sp at the slow corner with that version of lf_in.
