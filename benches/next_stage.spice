* ============================================================================
* next_stage.spice    input of a second filter section, bench load
* ============================================================================
* A second section's own bias, sources and regulated input, with a compound
* diode standing in for its core input. ia_probe carries that section's IA,
* which the benches read to scale their stimulus to the corner. The diode's
* junctions are defined here, because a deck that simulates the extracted
* core has no schematic junction arrays.

.subckt next_stage_j8 c b e vss
XQ1      c b e vss npn13G2 Nx=1 selft=0
XQ2      c b e vss npn13G2 Nx=1 selft=0
XQ3      c b e vss npn13G2 Nx=1 selft=0
XQ4      c b e vss npn13G2 Nx=1 selft=0
XQ5      c b e vss npn13G2 Nx=1 selft=0
XQ6      c b e vss npn13G2 Nx=1 selft=0
XQ7      c b e vss npn13G2 Nx=1 selft=0
XQ8      c b e vss npn13G2 Nx=1 selft=0
.ends next_stage_j8

.subckt next_stage vdd vss in ia_probe
Xbias    vdd vss vdd vss vss vbp vbpc vbnc lf_bias
Xsrc     vdd vbp vbpc spare spare spare spare ia_in ia_probe i_reg spare lf_src
Xin      vdd vss in ia_in i_reg core_in vdd vss vss vdd vbp lf_in
XQt      core_in core_in mid vss next_stage_j8
XQb      mid    mid    lift   vss next_stage_j8
XQl      lift   lift   vss    vss next_stage_j8
Vspare   spare  vss    1.5
.ends next_stage
