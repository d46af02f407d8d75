* ============================================================================
* lf_src.spice    cascoded PMOS current sources for the filter core
* ============================================================================

.subckt lf_src vdd vbp vbpc i0_d i0_f i0_n i0_q ia_in ia_out i_reg i_lift

* ----------------------------------------------------------------------------
* Unit copies
* ----------------------------------------------------------------------------
* Same unit as the lf_bias reference branches, I0 each. Main 1.5u/75u for
* 112 um2 of gate and |VGS-VT| near 0.4 V, cascode 4u/1u in weak inversion.
XMd      md    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCd      i0_d  vbpc  md    vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMf      mf    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCf      i0_f  vbpc  mf    vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn      mn    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCn      i0_n  vbpc  mn    vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMq      mq    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCq      i0_q  vbpc  mq    vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMi      mi    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCi      ia_in vbpc  mi    vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMo      mo    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCo      ia_out vbpc mo    vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Half copy
* ----------------------------------------------------------------------------
* Two units in series act as one device of twice the length, so i_reg is
* I0/2 to within 1%. The cascode holds the lower drain at the level of
* every other main drain.
XMra     mra   vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMrb     mrb   vbp   mra   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCr      i_reg vbpc  mrb   vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Lifted node bias
* ----------------------------------------------------------------------------
* 2 I0 from twice the unit's W/L at half its length. Its error and noise
* drop out of every loop, so it needs no matching area on vbp.
XMl      ml    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=37.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCl      i_lift vbpc ml    vdd sg13_hv_pmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWbp     vbp   vdd   cparasitic c=20f
XWbpc    vbpc  vdd   cparasitic c=15f

.ends lf_src
