* ============================================================================
* lf_pre.spice    precharge followers for the switched capacitors
* ============================================================================

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* Single-stage OTA in unity gain. PMOS input pair because the core nodes sit
* about 0.5 V above vss. Large pair area keeps the offset near 0.5 mV.

.subckt lf_pre_buf vdd vss in out tail
XMp1     x      in     tail   vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMp2     out    out    tail   vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMn1     x      x      vss    vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2     out    x      vss    vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
.ends lf_pre_buf

* ----------------------------------------------------------------------------
* Pair of followers
* ----------------------------------------------------------------------------

.subckt lf_pre vdd vss vbp pre_b n_c1 n_c2 c1_top c2_top

* tails, about 5 uA each while pre_b is low: 100 times the W/L of an
* lf_src unit at the same gate voltage
XMt1     t1     vbp    s1     vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs1     s1     pre_b  vdd    vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMt2     t2     vbp    s2     vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs2     s2     pre_b  vdd    vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XB1      vdd    vss    n_c1   c1_top t1 lf_pre_buf
XB2      vdd    vss    n_c2   c2_top t2 lf_pre_buf

* estimated wire loads
XW1      t1     vss    cparasitic c=10f
XW2      t2     vss    cparasitic c=10f
.ends lf_pre
