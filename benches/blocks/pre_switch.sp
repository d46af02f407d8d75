lf_pre block bench: precharge, turn-off and the charge left on the switched parts
* ============================================================================
* pre_switch.sp    lf_pre precharge and turn-off onto core-node models
* ============================================================================
* Corner lines are for a hand run at the slow corner. For typical use
* mos_tt, res_typ, cap_typ, hbt_typ, 27 C, vdd 3.3 and vnode 0.50; for fast
* mos_ff, res_bcs, cap_bcs, hbt_bcs, 70 C, vdd 3.6 and vnode 0.45. Run from
* a folder that holds the kit's .spiceinit, with PDK=ihp-sg13g2.

.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 0
.param vdd   = 2.7
.param vnode = 0.56

.include ../../circuits/lf_bias.spice
.include ../../circuits/lf_src.spice
.include ../../circuits/lf_pre.spice
.include ../../circuits/lf_core.spice

.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* pre from 5 to 29 us, iso released 1 us later as the sequencer does
.param tpre = 5u
.param tend = 29u
.param tiso = 30u

* ----------------------------------------------------------------------------
* Bias, logic and core-node models
* ----------------------------------------------------------------------------
* Each core node is its settled voltage behind 500 kOhm, about 1/gm of the
* emitters that hold it, with the fixed capacitor part. The switched parts
* return to vss, start at 0 V and join their nodes through switches of
* lf_core's size when iso falls.
Vdd      vdd    0      {vdd}
Xbias    vdd    0      vdd 0 0 vbp vbpc vbnc lf_bias
Xsrc     vdd    vbp    vbpc ld ld ld ld ld ld ld ld lf_src
Vld      ld     0      1.5

Vpb      pre_b_s 0     pwl(0 {vdd} {tpre} {vdd} {tpre+10n} 0 {tend} 0 {tend+10n} {vdd})
Rpb      pre_b_s pre_b 1k
Vib      iso_b_s 0     pwl(0 0 {tiso} 0 {tiso+10n} {vdd})
Rib      iso_b_s iso_b 1k

Vnode    node   0      {vnode}
R1       node   n_c1   500k
XC1f     n_c1   0      cap_cmim w=19.9u l=19.9u
R2       node   n_c2   500k
XC2f     n_c2   0      cap_cmim w=38.6u l=38.6u

Xpre     vdd    0      vbp pre_b n_c1 n_c2 c1_top c2_top lf_pre

XC1a     c1_top 0      lf_core_cu
XC1b     c1_top 0      lf_core_cu
XC1c     c1_top 0      lf_core_cu
XC1d     c1_top 0      lf_core_cu
XC2a     c2_top 0      lf_core_cu
XC2b     c2_top 0      lf_core_cu
XC2c     c2_top 0      lf_core_cu
XC2d     c2_top 0      lf_core_cu
XC2e     c2_top 0      lf_core_cu
XC2f     c2_top 0      lf_core_cu
XC2g     c2_top 0      lf_core_cu
XC2h     c2_top 0      lf_core_cu
XC2i     c2_top 0      lf_core_cu
XC2j     c2_top 0      lf_core_cu
XC2k     c2_top 0      lf_core_cu
XC2l     c2_top 0      lf_core_cu
XC2m     c2_top 0      lf_core_cu
XC2n     c2_top 0      lf_core_cu
XC2o     c2_top 0      lf_core_cu
XMs1     n_c1   iso_b  c1_top 0   sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2     n_c2   iso_b  c2_top 0   sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ic v(c1_top)=0 v(c2_top)=0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* settled copy 0.1 us before pre falls, then the change of each switched
* part and each node up to 0.1 us before iso falls
.tran 10n 35u

.meas tran tail_on  when v(xpre.tail_b)={vdd/2} fall=1
.meas tran sw_on    when v(xpre.sw)={vdd/2} rise=1
.meas tran sw_off   when v(xpre.sw)={vdd/2} fall=1
.meas tran tail_off when v(xpre.tail_b)={vdd/2} rise=1
.meas tran slew2        when v(c2_top)={0.9*vnode} rise=1
.meas tran top1_a find v(c1_top) at={tend - 0.1u}
.meas tran top2_a find v(c2_top) at={tend - 0.1u}
.meas tran node1_a find v(n_c1) at={tend - 0.1u}
.meas tran node2_a find v(n_c2) at={tend - 0.1u}
.meas tran top1_b find v(c1_top) at={tiso - 0.1u}
.meas tran top2_b find v(c2_top) at={tiso - 0.1u}
.meas tran node1_b find v(n_c1) at={tiso - 0.1u}
.meas tran node2_b find v(n_c2) at={tiso - 0.1u}

.meas tran copy1_mv  param='(top1_a - node1_a)*1e3'
.meas tran copy2_mv  param='(top2_a - node2_a)*1e3'
.meas tran drop1_mv  param='(top1_b - top1_a)*1e3'
.meas tran drop2_mv  param='(top2_b - top2_a)*1e3'
.meas tran kick1_mv  param='(node1_b - node1_a)*1e3'
.meas tran kick2_mv  param='(node2_b - node2_a)*1e3'
.meas tran slew2_us  param='(slew2 - tpre)*1e6'
.meas tran on_delay_us  param='(sw_on - tail_on)*1e6'
.meas tran off_lead_us  param='(tail_off - sw_off)*1e6'

.end
