* model bench: I0 of lf_bias and lf_src
* The copy that feeds Q3 (i0_d) is I0, as in the startup bench. lf_bias is
* enabled from the start with its supply, and the copies drain into 1.5 V.
Vdd      vdd    0      {vdd}
Ren      vdd    en     1k
Renb     en_b   0      1k
Xbias    vdd    0      en en_b 0 vbp vbpc vbnc lf_bias
Xsrc     vdd    vbp    vbpc i0_d i0_f i0_n i0_q ia_in ia_out i_reg i_lift lf_src
Vld      load   0      1.5
Vp0      i0_d   load   0
Vp1      i0_f   load   0
Vp2      i0_n   load   0
Vp3      i0_q   load   0
Vp4      ia_in  load   0
Vp5      ia_out load   0
Vp6      i_reg  load   0
Vp7      i_lift load   0

.control
save i(vp0) v(vbnc)
tran 0.1u 60u 0 0.1u
meas tran i0 avg i(vp0) from=50u to=60u
meas tran vbnc avg v(vbnc) from=50u to=60u
echo "i0 = $&i0"
echo "vbnc = $&vbnc"
.endc
