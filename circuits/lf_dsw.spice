* ============================================================================
* lf_dsw.spice    sequencer supply switch and reset release
* ============================================================================
* Models: .lib cornerMOShv.lib mos_tt (or mos_ss, mos_ff), cornerRES.lib,
* cornerCAP.lib
*
* pd reaches the header only through an RC and a Schmitt trigger, so a
* runt either passes as a whole power-down or not at all. Once pd_g falls,
* the header lifts vdd_s and a poly pull-up from vdd_s charges the reset
* capacitor. rst_b rises through a second Schmitt trigger on vdd_s, so the
* flops leave reset only with their supply up and see one clean edge.

* ----------------------------------------------------------------------------
* Schmitt trigger, inverting
* ----------------------------------------------------------------------------

.subckt lf_dsw_schmitt vdd vss a y
xp1 p  a vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ wide, little overdrive at 1.08 V in ss
xp2 y  a p   vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ as xp1
xp3 p  y vss vdd sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u          $ feedback, sets the falling threshold
xn1 n  a vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ half of xp1, threshold near mid-rail
xn2 y  a n   vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ as xn1
xn3 n  y vdd vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ feedback, sets the rising threshold

* estimated wire loads
xwp p  vss cparasitic c=1f
xwn n  vss cparasitic c=1f
.ends lf_dsw_schmitt

* ----------------------------------------------------------------------------
* Supply switch
* ----------------------------------------------------------------------------

.subckt lf_dsw vdd_d vss pd vdd_s rst_b

* runt filter, about 40 ns: a 2 ns runt moves f by 5%, and pulses up to
* 40 ns do not pass at any corner
xrf  pd    f     vss   rppd w=0.5u l=25u b=19                                                 $ about 270 kOhm, the lf_bias unit
xcf  f     vss   cap_cmim w=10u l=10u                                                         $ about 150 fF
xsf  vdd_d vss   f     pd_n  lf_dsw_schmitt

* gate drive, high in power-down
xpg  pd_g  pd_n  vdd_d vdd_d sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ drives the header gate, about 0.2 pF
xng  pd_g  pd_n  vss   vss   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ turns the header on within tens of ns

* header and discharge
xph  vdd_s pd_g  vdd_d vdd_d sg13_hv_pmos w=100u l=0.4u as=34p ad=34p ps=200.68u pd=200.68u   $ about 300 Ohm in ss, leaks below 1 nA at ff and 70 C
xnd  vdd_s pd_g  vss   vss   sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u     $ weak, empties vdd_s within about 1 us
xcs  vdd_s vss   cap_cmim w=50u l=50u                                                         $ about 3.8 pF, vdd_s droops about 3% on a clock edge

* reset release, about 1 us after vdd_s is up
xrr1 vdd_s rr    vss   rppd w=0.5u l=25u b=19                                                 $ two lf_bias units, poly keeps the delay within the corners' R and C
xrr2 rr    r     vss   rppd w=0.5u l=25u b=19
xnr  r     pd_g  vss   vss   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ empties xcr in a few ns
xcr  r     vss   cap_cmim w=30u l=30u                                                         $ about 1.4 pF
xsr  vdd_s vss   r     r_n   lf_dsw_schmitt
xpo  rst_b r_n   vdd_s vdd_s sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u     $ drives 13 reset inputs, about 0.1 pF
xno  rst_b r_n   vss   vss   sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u    $ half of xpo

* estimated wire loads
xwp  pd    vss   cparasitic c=5f
xwf  f     vss   cparasitic c=3f
xwn  pd_n  vss   cparasitic c=3f
xwg  pd_g  vss   cparasitic c=10f
xws  vdd_s vss   cparasitic c=50f
xwr  r     vss   cparasitic c=3f
xwrr rr    vss   cparasitic c=3f
xwrn r_n   vss   cparasitic c=3f
xwo  rst_b vss   cparasitic c=20f

.ends lf_dsw
