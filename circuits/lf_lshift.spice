* ============================================================================
* lf_lshift.spice    non-latching level shifter, vdd_d to vdd
* ============================================================================
* Models: .lib cornerMOShv.lib mos_tt (or mos_ss, mos_ff)
*
* y follows a only while vdd_d is present. x is pulled low by a and vdd_d in
* series and is otherwise held high, so y falls whenever a or vdd_d is lost.
* The leak chain from vdd to x carries the only static current (a high) and
* pulls x up when vdd_d collapses. A falling a fires a one-shot current mirror
* into x, which y cuts off again once it has switched.

* ----------------------------------------------------------------------------
* Leak chain segment
* ----------------------------------------------------------------------------

.subckt lf_lshift_seg drain gate source well
xp drain gate source well sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum W at the longest modelled L, sixteen in series
.ends lf_lshift_seg

* ----------------------------------------------------------------------------
* Level shifter
* ----------------------------------------------------------------------------

.subckt lf_lshift vdd vdd_d vss a y y_b

* input inverter, vdd_d domain
xpi a_b a vdd_d vdd_d sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ wide, it has little overdrive at 1.08 V in ss
xni a_b a vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ minimum, drives one gate

* pull-down, a and vdd_d in series
xn1 x a s1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ stack beats the keeper about 7 to 1 in ss
xn2 s1 vdd_d vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ same as xn1, releases x without vdd_d

* keeper, holds x high while y is low
xpk x y vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ long so the stack overrides it at 1.08 V

* leak chain, diode on top
xpd c0 c0 vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ one threshold off the chain overdrive while vdd_d is up
xw1  c1  vdd_d c0  vdd lf_lshift_seg
xw2  c2  vdd_d c1  vdd lf_lshift_seg
xw3  c3  vdd_d c2  vdd lf_lshift_seg
xw4  c4  vdd_d c3  vdd lf_lshift_seg
xw5  c5  vdd_d c4  vdd lf_lshift_seg
xw6  c6  vdd_d c5  vdd lf_lshift_seg
xw7  c7  vdd_d c6  vdd lf_lshift_seg
xw8  c8  vdd_d c7  vdd lf_lshift_seg
xw9  c9  vdd_d c8  vdd lf_lshift_seg
xw10 c10 vdd_d c9  vdd lf_lshift_seg
xw11 c11 vdd_d c10 vdd lf_lshift_seg
xw12 c12 vdd_d c11 vdd lf_lshift_seg
xw13 c13 vdd_d c12 vdd lf_lshift_seg
xw14 c14 vdd_d c13 vdd lf_lshift_seg
xw15 c15 vdd_d c14 vdd lf_lshift_seg
xw16 x   vdd_d c15 vdd lf_lshift_seg

* one-shot pull-up, armed by y, fired by a_b
xp3 m m vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ mirror input, short for a fast edge
xp4 x m vdd vdd sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u            $ twice xp3, charges x in nanoseconds
xnc m y k vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ minimum, cuts the pulse once y is low
xn3 k a_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ minimum, sets the pulse current

* output inverters
xp5 y x vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ drives 50 fF well inside 2 us in ss
xn5 y x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ half of xp5, threshold near mid-rail
xp6 y_b y vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as xp5
xn6 y_b y vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xn5

.ends lf_lshift
