* ============================================================================
* lf_pre.spice    precharge followers for the switched capacitors
* ============================================================================

* ----------------------------------------------------------------------------
* Switch timing
* ----------------------------------------------------------------------------
* Each follower reaches its switched part through Sout, which closes about
* 0.4 us after the tail turns on and opens about 0.3 us before it turns off.
* A follower wired straight to the capacitor discharged it by about 6 mV as
* it turned off, through the mirror and the channel of Mp2.

.subckt lf_pre_ctl vdd vss pre_b sw tail_b

* pre
XMip     pre     pre_b   vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMin     pre     pre_b   vss    vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* delayed pre_b: long devices into a MIM, then two inverters
XMdp     d1      pre_b   vdd    vdd sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMdn     d1      pre_b   vss    vss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCd      d1      vss     cap_cmim w=12.5u l=12.5u
* long, so that the slow edge on d1 draws little crossover current
XMap     pre_b_d d1      vdd    vdd sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMan     pre_b_d d1      vss    vss sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMbp     pre_d   pre_b_d vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbn     pre_d   pre_b_d vss    vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* sw, NOR of pre_b and its delayed copy
XMsp1    sws     pre_b   vdd    vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsp2    sw      pre_b_d sws    vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMsn1    sw      pre_b   vss    vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMsn2    sw      pre_b_d vss    vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* tail_b, NOR of pre and its delayed copy
XMtp1    tls     pre     vdd    vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtp2    tail_b  pre_d   tls    vdd sg13_hv_pmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMtn1    tail_b  pre     vss    vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMtn2    tail_b  pre_d   vss    vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* estimated wire loads
XWp      pre     vss     cparasitic c=5f
XWd      d1      vss     cparasitic c=5f
XWb      pre_b_d vss     cparasitic c=5f
XWe      pre_d   vss     cparasitic c=5f
XWs      sw      vss     cparasitic c=10f
XWt      tail_b  vss     cparasitic c=10f
.ends lf_pre_ctl

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
* Single-stage OTA in unity gain. PMOS input pair because the core nodes sit
* about 0.5 V above vss. Its offset is in the lf_pre datasheet and stays
* above the 0.6 mV that the wake-up budget allows.
* out is the drains of Mp2 and Mn2, fb the gate of Mp2 and the follower's
* side of Sout. lf_pre ties them, and the loops bench opens the loop there.

.subckt lf_pre_follower vdd vss vbp sw tail_b in top out fb

* tail, about 5 uA while tail_b is low: 100 times the W/L of an lf_src unit
* at the same gate voltage
XMt      t      vbp    s      vdd sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMs      s      tail_b vdd    vdd sg13_hv_pmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

XMp1     x      in     t      vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMp2     out    fb     t      vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XMn1     x      x      vss    vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMn2     out    x      vss    vss sg13_hv_nmos w=4u l=4u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* output switch, small for little charge on the capacitor
XSout    fb     sw     top    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* clamps with the tail off: the mirror, and fb, so that Sout stays off
XMx      x      tail_b vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMo      fb     tail_b vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads
XWt      t      vss    cparasitic c=10f
XWx      x      vss    cparasitic c=10f
XWo      fb     vss    cparasitic c=10f
.ends lf_pre_follower

* ----------------------------------------------------------------------------
* Pair of followers
* ----------------------------------------------------------------------------

.subckt lf_pre vdd vss vbp pre_b n_c1 n_c2 c1_top c2_top
Xctl     vdd vss pre_b sw tail_b lf_pre_ctl
XF1      vdd vss vbp sw tail_b n_c1 c1_top o1 o1 lf_pre_follower
XF2      vdd vss vbp sw tail_b n_c2 c2_top o2 o2 lf_pre_follower
.ends lf_pre
