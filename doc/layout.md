# lf_core layout

## 1 Design

The layout of lf_core is drawn by layout/lf_core.tcl, a Magic Tcl script run in batch by `make layout`, which writes build/lf_core.gds. It draws the leaf with the devices of lf_core_body flattened into one cell. The junctions are the kit's npn13G2 cell from sg13g2_pr.gds, read into Magic after `gds readonly true` so that its layers pass to the GDS as drawn. The MIM capacitors and the MOS devices come from the kit's Magic generators.

![lf_core layout](lf_core.png)

The cell holds four regions, listed in the following table.

| Region | Place | Contents |
|---|---|---|
| Junction blocks | upper left | 1,216 npn13G2 cells of the two loops and 212 dummies, in rows of 32 |
| Capacitor array | upper right | C1, C2 and a dummy ring, seven by seven MIM sites at a 44 µm pitch |
| Track band | middle | one Metal4 track for every net that leaves a block |
| MOS row | lower left | the 23 MOS devices with their tie strips, and Cz |

Each NMOS of the MOS row has a substrate tie strip on its drain side and each PMOS a well tie. Mz, whose 40 µm channel is longer than the 20 µm latch-up reach of the kit's rule LU.b (SG13G2 Layout Rules, section 7.2), also has a substrate tie strip along its lower edge, 0.5 µm below the gate's end cap and as long as the device, so that the middle of its channel lies within a micrometre of a tie.

Every net that joins two regions runs on its own Metal4 track, and each track ends at its last connection. Vertical wires reach the band on Metal3 from the junction blocks and the MOS row, and on TopMetal2 from the capacitor array, each with a via onto its own track only. The ports of lf_core are labelled on their tracks at the left end. iso has no device inside lf_core and keeps a short labelled track of its own.

## 2 Junction arrays

Each array of 64 instances takes two rows of 32 cells, and Q6 and Qlift take four. A row shares one collector and one base bus on Metal1 and one emitter bus on Metal2, and taps them onto vertical Metal3 trunks, three in each of the first seven gaps between cells. The row order of each loop is mirrored about its block's centre, so that every array of the loop has the same centroid. A dummy cell ends each row, and a dummy row closes each block at top and bottom. Each dummy has its collector, base and emitter shorted on Metal1 and tied to vss, the dummy rows through a Metal2 bus onto the vss trunk and the end columns through a Metal3 line over each column.

The row order of each block, from the bottom, is given in the following table.

| Block | Rows |
|---|---|
| loop 1 | dummy, Q1t Q1b Q2t Q2b Q3t Q3b Q4t Q4b Q7t Q7b Q8t Q8b Qlift Qlift, the same in reverse, dummy |
| loop 2 | dummy, Qx Qy Qz Q6 Q6, the same in reverse, dummy |

## 3 Capacitor array

The units are those of circuits/lf_core.spice: 35.67 µm squares of 1.91 pF, with C1's fixed part of 12.70 µm and C2's of 34.89 µm in sites of their own. The site map, with row 0 at the bottom, is shown in the following table, where C1 and C2 mark switched units, C1f and C2f the fixed parts and D a dummy.

| Row | Sites |
|---|---|
| 6 | D D D D D D D |
| 5 | D C2 C2 C2 C2 C2 D |
| 4 | D C2 D C1 D C2 D |
| 3 | D C2 C1 C1f C1 C2 D |
| 2 | D C2 D C1 D C2 D |
| 1 | D C2f C2 C2 C2 C2 D |
| 0 | D D D D D D D |

C1 is centred on the array, with its fixed part in the middle, and C2 forms the ring around it. Metal5 straps join the lower plates of the inner five by five sites into the lifted node, and those of the outer ring into vss, so that the ring does not load the lifted node. Each dummy's top plate is tied to its lower plate. Each top plate of C1 and C2 reaches a TopMetal2 column of its net through a TopVia2.

## 4 Results

The layout was checked by `signoff run signoff/lf_core.toml`, which ended in SIGNOFF PASS. Its extracted netlist is Magic's, with selft=0 on every npn13G2, as section 5 explains. The kit's KLayout deck found no error, antennas and density aside, and netgen matched the extracted layout to the schematic uniquely. The figures of that run are listed in the following table. The cutoffs come from the core bench on the extracted layout, whose bench sources also feed 2·I0 into the lifted node.

| Figure | Value |
|---|---|
| Area | 257,215 µm² (572.4 by 449.3 µm) |
| Wiring capacitance, all nets | 3,767 fF |
| Cutoff, core bench, typical | 7.80 kHz |
| Cutoff, core bench, slow | 7.02 kHz |
| Cutoff, core bench, fast | 8.95 kHz |

The extracted wiring capacitance of the main nodes, summed over all its neighbours, is compared with the schematic's former estimate in the following table.

| Net | Extracted (fF) | Former estimate (fF) |
|---|---|---|
| in | 178 | 20 |
| i0_d | 176 | 20 |
| i0_f | 179 | 20 |
| n_c1 | 256 | 30 |
| n_c2 | 324 | 30 |
| lift | 773 | 235 |
| c1_top | 148 | 15 |
| c2_top | 288 | 25 |

The junction nodes carry most of their load on the Metal3 trunks, which cross every row of their block. The lifted node carries the lower plates of the 25 inner sites. It is also a port, labelled on its track like the others, because lf_src feeds it 2·I0.

## 5 Whole channel

signoff/lerlogfilter.toml gives lf_core its layout and its extracted netlist, so every whole-channel deck simulates the extracted core, and the estimated wire loads of the schematic are no longer used. The extracted netlist is Magic's, with selft=0 added to every npn13G2 as in the schematic. Benches that probe inner nodes of the core use the flat names of that netlist, such as xdut.xcore.xbody_m1, and the lifted node by its port, xdut.lift. The loops bench instantiates lf_core_body to open the Mz loop, and signoff drops only the subcircuit lf_core from the file that the deck includes, so that bench keeps the schematic's body without wiring capacitance.

Every whole-channel bench runs on the extracted core at each of its corners in the clean-clone `.ci/run`, and the README's results table gives those figures.
