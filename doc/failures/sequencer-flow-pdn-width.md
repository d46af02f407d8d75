# Power grid did not fit the first core

## Symptom

With a core of 46 by 45 µm, about twice the cell area of lf_seq, the power grid step stopped with `PDN-0185 Insufficient width (46.08 um) to add straps on layer TopMetal1`. At 56 by 53 µm the same error named TopMetal2 and 52.92 µm.

## Cause

The platform's grid puts a pair of TopMetal1 and TopMetal2 straps at a pitch of 75.6 µm and an offset of 13.6 µm, which needs about 54 µm of core in each direction. The rows then take one row height less than the core area asked for, because the core's lower edge is snapped to the row grid.

## Fix

The core is 56.16 by 56.70 µm, with its corner on the site and row grid, in a die of 91.68 by 94.50 µm. The cells fill 37% of it.
