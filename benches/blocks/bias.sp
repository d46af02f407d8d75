lf_bias and lf_src block bench: start-up, operating point and power-down
* ============================================================================
* bias.sp    lf_bias and lf_src start-up, current and leakage
* ============================================================================
* Corner lines are for a hand run at the typical corner. Run from a folder
* that holds the kit's .spiceinit, with PDK=ihp-sg13g2, for the rppd model.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27

.include ../../circuits/lf_bias.spice
.include ../../circuits/lf_src.spice

* The tight truncation and charge tolerances carry the run through en
* falling, where it stopped with "timestep too small" in Q1 at the typical
* or fast corner with any of the other option sets tried.
.option num_threads=1 method=gear reltol=1e-4 abstol=1e-14 rshunt=1e12 trtol=1 chgtol=1e-16

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* ramp   supply ramp, from 1 us
* ten    en rising edge, 0 keeps en at vdd through the ramp
* tboost boost pulse after en, 0 for none
* tpd    en falling edge, power-down leakage is read in the last 50 us
.param vdd    = 3.3
.param ramp   = 10u
.param ten    = 30u
.param tboost = 10u
.param tpd    = 250u
.param tstop  = 450u
.param edge   = 100n
.param vload  = 1.5

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* lf_bias and lf_src have separate supply sources so that the bias current
* can be read alone. The digital inputs come through 1 kOhm with 100 ns edges.
Vbias   vddb  0  pwl(0 0 1u 0 {1u+ramp} {vdd})
Vsrc    vdds  0  pwl(0 0 1u 0 {1u+ramp} {vdd})
Vload   vddl  0  pwl(0 0 1u 0 {1u+ramp} {vdd})

Ben     en_s     0  v = v(vddb) * min(max((time - ten) / edge, 0), 1) * (time < tpd ? 1 : max(1 - (time - tpd) / edge, 0))
Benb    en_b_s   0  v = v(vddb) - v(en_s)
Bboost  boost_s  0  v = v(vddb) * (tboost > 0 ? min(max((time - ten) / edge, 0), 1) * min(max((ten + tboost - time) / edge, 0), 1) : 0)
Ren     en_s     en      1k
Renb    en_b_s   en_b    1k
Rboost  boost_s  boost   1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias   vddb 0 en en_b boost vbp vbpc vbnc lf_bias
Xsrc    vdds vbp vbpc i0_d i0_f i0_n i0_q ia_in ia_out i_reg i_lift lf_src

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* Outputs sit at vload, scaled down with vdd during the ramp so that no
* drain junction is forward biased. Five more unit copies and the two core
* cascode gates load vbp, vbpc and vbnc as in the filter.
Eload   ld  0  vddb 0  {vload / vdd}
Vd      i0_d    ld  0
Vf      i0_f    ld  0
Vn      i0_n    ld  0
Vq      i0_q    ld  0
Vin     ia_in   ld  0
Vout    ia_out  ld  0
Vreg    i_reg   ld  0
Vlift   i_lift  ld  0

XLm1    lm1 vbp  vddl vddl sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XLm2    lm2 vbp  vddl vddl sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XLm3    lm3 vbp  vddl vddl sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XLm4    lm4 vbp  vddl vddl sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XLm5    lm5 vbp  vddl vddl sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XLc1    ld  vbpc lm1  vddl sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLc2    ld  vbpc lm2  vddl sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLc3    ld  vbpc lm3  vddl sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLc4    ld  vbpc lm4  vddl sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLc5    ld  vbpc lm5  vddl sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XLn1    ld  vbnc ld   0    sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XLn2    ld  vbnc ld   0    sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Settled values are read 1 us before power-down, leakage as the mean over
* the last 50 us. A measurement that fails voids the run.
.tran 20n {tstop}

.meas tran i0      find i(Vd)    at={tpd - 1u}
.meas tran i50     find i(Vd)    at={ten + 50u}
.meas tran ireg    find i(Vreg)  at={tpd - 1u}
.meas tran ibias   find i(Vbias) at={tpd - 1u}
.meas tran isrc    find i(Vsrc)  at={tpd - 1u}
.meas tran ipdb    avg  i(Vbias) from={tstop - 50u} to={tstop}
.meas tran ipds    avg  i(Vsrc)  from={tstop - 50u} to={tstop}

.meas tran i0_na         param='i0 * 1e9'
.meas tran i0_ratio_50us param='i50 / i0'
.meas tran ireg_ratio    param='ireg / i0'
.meas tran bias_ua       param='-ibias * 1e6'
.meas tran idd_ua        param='-(ibias + isrc) * 1e6'
.meas tran idd_pd_na     param='-(ipdb + ipds) * 1e9'
.meas tran vbnc_v        find v(vbnc) at={tpd - 1u}

.end
