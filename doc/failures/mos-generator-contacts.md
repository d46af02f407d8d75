# MOS generator's own vias against the routing

## Symptom

With the junction rows mended, the MOS row of lf_core failed the kit's DRC deck with Via1 spacing (V1.b), Metal2 spacing and Metal2 area errors at every device. After the generator's vias were turned off, 17 Metal1 area errors (M1.d) and 8 Metal1 spacing errors remained.

## Cause

Magic's sg13_hv_nmos and sg13_hv_pmos generators put Via1 and Metal2 on drain, source and gate by default, and the script placed its own Via1 on the same terminals. Without those vias, the generator's lower gate contact of a 0.6 µm device is a Metal1 island of 0.41 by 0.16 µm, under the minimum area. On the 0.3 µm wide Mz, a Via1 pad centred on the drain contact came within 10 nm of the gate contact row along the 40 µm channel.

## Fix

The script draws every device with viasrc, viadrn and viagate at 0 and with the gate contact on top only (botc 0). Drain and source leave their contact on a 0.2 µm Metal1 finger, 0.7 µm out, before the Via1. The kit's DRC deck finds no error in the MOS row since.
