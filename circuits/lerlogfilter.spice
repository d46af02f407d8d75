* ============================================================================
* lerlogfilter.spice    macro top level, wiring of the leaf blocks
* ============================================================================
* The sequencer netlist is generated into build/ by the Makefile.
.include build/lf_seq.spice

.subckt lerlogfilter vdd vdd_d vss iin iout pd clk ready

* ----------------------------------------------------------------------------
* Wake-up control
* ----------------------------------------------------------------------------
Xseq     clk pd bias_en_d boost_d pre_d iso_d ready vdd_d vss lf_seq
Xlen     vdd vdd_d vss bias_en_d en      en_b    lf_lshift
Xlbo     vdd vdd_d vss boost_d   boost   boost_b lf_lshift
Xlpr     vdd vdd_d vss pre_d     pre     pre_b   lf_lshift
Xlis     vdd vdd_d vss iso_d     iso     iso_b   lf_lshift

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
Xbias    vdd vss en en_b boost vbp vbpc vbnc lf_bias
Xsrc     vdd vbp vbpc i0_d i0_f i0_n i0_q ia_in iout i_reg lf_src

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
Xin      vdd vss iin ia_in i_reg core_in en en_b lf_in
Xcore    vdd vss core_in core_out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lf_core
Xout     vdd vss core_out iout en en_b lf_out
Xpre     vdd vss vbp pre_b n_c1 n_c2 c1_top c2_top lf_pre
.ends lerlogfilter
