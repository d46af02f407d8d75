* ============================================================================
* channel.spice    enabled analog channel of the model benches
* ============================================================================
* The analog blocks of the macro, wired as in circuits/lerlogfilter.spice,
* in their enabled state. The control levels come from vdd or vss through
* 1 kOhm, as from a driver, in place of the sequencer and the level
* shifters, which are static once the macro is enabled. The source and the
* next section load it as in the sign-off benches.

* ----------------------------------------------------------------------------
* Supplies and control levels
* ----------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vddn     vdd_n  0      {vdd}
Rhigh1   vdd    en     1k
Rhigh2   vdd    boost_b 1k
Rhigh3   vdd    iso_b  1k
Rhigh4   vdd    pre_b  1k
Rlow1    en_b   0      1k
Rlow2    boost  0      1k
Rlow3    iso    0      1k

* ----------------------------------------------------------------------------
* Blocks
* ----------------------------------------------------------------------------
Xbias    vdd 0 en en_b boost vbp vbpc vbnc lf_bias
Xsrc     vdd vbp vbpc i0_d i0_f i0_n i0_q ia_in iout i_reg lift lf_src
Xin      vdd 0 iin ia_in i_reg core_in en en_b boost boost_b vbp lf_in
Xcore    vdd 0 core_in core_out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lift lf_core
Xout     vdd 0 core_out iout en en_b lf_out
Xpre     vdd 0 vbp pre_b n_c1 n_c2 c1_top c2_top lf_pre

* ----------------------------------------------------------------------------
* Source and load
* ----------------------------------------------------------------------------
Csrc     iin    0      1p
Vread    iout   nin    0
Xload    vdd_n  0      nin ia_probe next_stage
Vprobe   ia_probe 0    1.5
