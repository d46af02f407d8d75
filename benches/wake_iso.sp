* wake_iso bench: core on the fixed capacitor parts, 30 fF added to each node
.include benches/next_stage.spice

* The blocks are wired as in the macro, enabled from the start with the
* capacitors isolated and the followers off, which is the core's state
* through the bias phase. The deck steps the input by 10% of IA at 5 us in
* three runs: as drawn, then with 30 fF more on n_c1, then on n_c2. The
* input and output paths settle in about 50 us, so the output is read from
* 60 us on, where an oscillating core would still swing.
.param c1x = 1a c2x = 1a

* ----------------------------------------------------------------------------
* Supplies and control levels
* ----------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vddn     vdd_n  0      {vdd}

* ----------------------------------------------------------------------------
* Filter blocks, iso held high, boost and pre low
* ----------------------------------------------------------------------------
Xbias    vdd 0 vdd 0 0 vbp vbpc vbnc lf_bias
Xsrc     vdd vbp vbpc i0_d i0_f i0_n i0_q ia_in iout i_reg lift lf_src
Xin      vdd 0 iin ia_in i_reg core_in vdd 0 0 vdd vbp lf_in
Xcore    vdd 0 core_in core_out i0_d i0_f i0_n i0_q vbnc vdd 0 vdd 0 n_c1 n_c2 c1_top c2_top lift lf_core
Xout     vdd 0 core_out iout vdd 0 lf_out
Xpre     vdd 0 vbp vdd n_c1 n_c2 c1_top c2_top lf_pre
XCx1     n_c1   0      cparasitic c={c1x}
XCx2     n_c2   0      cparasitic c={c2x}

* ----------------------------------------------------------------------------
* Source and load
* ----------------------------------------------------------------------------
Rsrc     iin    0      100meg
Csrc     iin    0      1p
Vread    iout   nin    0
Xload    vdd_n  0      nin ia_probe next_stage
Vprobe   ia_probe 0    1.5
.func ia() {abs(i(vprobe))}
Bin      0      iin    i = 0.5*ia() + 0.1*ia()*min(max((time - 5u)/10n, 0), 1)

.options klu
* as drawn, then 30 fF on n_c1, then 30 fF on n_c2
.control
save i(vread) i(vprobe)
tran 0.2u 80u 0 0.2u
meas tran ia_meas avg i(vprobe) from=70u to=80u
meas tran out_pre avg i(vread)  from=3u to=5u
meas tran out_end avg i(vread)  from=70u to=80u
meas tran out_max max i(vread)  from=60u to=80u
meas tran out_min min i(vread)  from=60u to=80u
let step_ratio = (out_end - out_pre)/(0.1*abs(ia_meas))
let ripple_pct = 100*(out_max - out_min)/abs(ia_meas)
echo "step_ratio = $&step_ratio"
echo "ripple_pct = $&ripple_pct"
alterparam c1x = 30f
reset
save i(vread) i(vprobe)
tran 0.2u 80u 0 0.2u
meas tran ia_meas avg i(vprobe) from=70u to=80u
meas tran out_pre avg i(vread)  from=3u to=5u
meas tran out_end avg i(vread)  from=70u to=80u
meas tran out_max max i(vread)  from=60u to=80u
meas tran out_min min i(vread)  from=60u to=80u
let step_ratio = (out_end - out_pre)/(0.1*abs(ia_meas))
let ripple_pct = 100*(out_max - out_min)/abs(ia_meas)
echo "step_ratio = $&step_ratio"
echo "ripple_pct = $&ripple_pct"
alterparam c1x = 1a
alterparam c2x = 30f
reset
save i(vread) i(vprobe)
tran 0.2u 80u 0 0.2u
meas tran ia_meas avg i(vprobe) from=70u to=80u
meas tran out_pre avg i(vread)  from=3u to=5u
meas tran out_end avg i(vread)  from=70u to=80u
meas tran out_max max i(vread)  from=60u to=80u
meas tran out_min min i(vread)  from=60u to=80u
let step_ratio = (out_end - out_pre)/(0.1*abs(ia_meas))
let ripple_pct = 100*(out_max - out_min)/abs(ia_meas)
echo "step_ratio = $&step_ratio"
echo "ripple_pct = $&ripple_pct"
.endc
.end
