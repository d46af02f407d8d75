* ============================================================================
* lerlogfilter.spice    macro top level, wiring of the leaf blocks
* ============================================================================
* Each deck includes one view of lf_seq from build/ (cells, cosim or ready)
* beside this file.

.subckt lerlogfilter vdd vdd_d vss iin iout pd clk ready

* ----------------------------------------------------------------------------
* Wake-up control
* ----------------------------------------------------------------------------
Xdsw     vdd_d vss pd vdd_s rst_b lf_dsw
Xseq     clk rst_b bias_en_d boost_d pre_d iso_d ready vdd_s vss lf_seq
Xlen     vdd vdd_s vss bias_en_d     en      en_b    lf_lshift
Xlbo     vdd vdd_s vss boost_d       boost   boost_b lf_lshift
Xlpr     vdd vdd_s vss pre_d     en  pre     pre_b   lf_lshift_en
Xlis     vdd vdd_s vss iso_d     en  iso     iso_b   lf_lshift_en

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias    vdd vss en en_b boost vbp vbpc vbnc lf_bias
Xsrc     vdd vbp vbpc i0_d i0_f i0_n i0_q ia_in iout i_reg lift lf_src

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
Xin      vdd vss iin ia_in i_reg core_in en en_b boost boost_b vbp lf_in
Xcore    vdd vss core_in core_out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lift lf_core
Xout     vdd vss core_out iout en en_b lf_out
Xpre     vdd vss vbp pre_b n_c1 n_c2 c1_top c2_top lf_pre
.ends lerlogfilter
