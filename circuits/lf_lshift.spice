* ============================================================================
* lf_lshift.spice    non-latching level shifters, vdd_s to vdd
* ============================================================================
* Models: .lib cornerMOShv.lib mos_tt (or mos_ss, mos_ff)
*
* y follows a only while vdd_s is present. x is pulled low by a and vdd_s in
* series and is otherwise held high, so y falls whenever a or vdd_s is lost.
* The leak chain from vdd to x carries the only static current (a high) and
* pulls x up when vdd_s collapses. A falling a fires a one-shot current mirror
* into x, which y cuts off again once it has switched. lf_lshift_en passes y
* only while en, a shifted signal on vdd, is high.

* ----------------------------------------------------------------------------
* Leak chain segment
* ----------------------------------------------------------------------------

.subckt lf_lshift_seg drain gate source well
xp drain gate source well sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum W at the longest modelled L, sixteen in series
.ends lf_lshift_seg

* ----------------------------------------------------------------------------
* Level shifter
* ----------------------------------------------------------------------------

.subckt lf_lshift vdd vdd_s vss a y y_b

* input inverter, vdd_s domain
xpi a_b a vdd_s vdd_s sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ wide, it has little overdrive at 1.08 V in ss
xni a_b a vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ minimum, drives one gate

* pull-down, a and vdd_s in series
xn1 x a s1 vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ stack beats the keeper about 7 to 1 in ss
xn2 s1 vdd_s vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u        $ same as xn1, releases x without vdd_s

* keeper, holds x high while y is low
xpk x y vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ long so the stack overrides it at 1.08 V

* leak chain, diode on top
xpd c0 c0 vdd vdd sg13_hv_pmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u         $ one threshold off the chain overdrive while vdd_s is up
xw1  c1  vdd_s c0  vdd lf_lshift_seg
xw2  c2  vdd_s c1  vdd lf_lshift_seg
xw3  c3  vdd_s c2  vdd lf_lshift_seg
xw4  c4  vdd_s c3  vdd lf_lshift_seg
xw5  c5  vdd_s c4  vdd lf_lshift_seg
xw6  c6  vdd_s c5  vdd lf_lshift_seg
xw7  c7  vdd_s c6  vdd lf_lshift_seg
xw8  c8  vdd_s c7  vdd lf_lshift_seg
xw9  c9  vdd_s c8  vdd lf_lshift_seg
xw10 c10 vdd_s c9  vdd lf_lshift_seg
xw11 c11 vdd_s c10 vdd lf_lshift_seg
xw12 c12 vdd_s c11 vdd lf_lshift_seg
xw13 c13 vdd_s c12 vdd lf_lshift_seg
xw14 c14 vdd_s c13 vdd lf_lshift_seg
xw15 c15 vdd_s c14 vdd lf_lshift_seg
xw16 x   vdd_s c15 vdd lf_lshift_seg

* chain node capacitors
* Each chain node has only the junctions of two minimum devices. When x
* steps, the channel charge of the long devices then swings those nodes by
* volts in simulation, and the transient stops. With 6 fF on each they stay
* within a junction drop of the supplies. The capacitors go to vdd, so that
* a vdd ramp lifts the chain and x with it and y stays low.
xc1   c1   vdd cap_cmim w=2u l=2u
xc2   c2   vdd cap_cmim w=2u l=2u
xc3   c3   vdd cap_cmim w=2u l=2u
xc4   c4   vdd cap_cmim w=2u l=2u
xc5   c5   vdd cap_cmim w=2u l=2u
xc6   c6   vdd cap_cmim w=2u l=2u
xc7   c7   vdd cap_cmim w=2u l=2u
xc8   c8   vdd cap_cmim w=2u l=2u
xc9   c9   vdd cap_cmim w=2u l=2u
xc10  c10  vdd cap_cmim w=2u l=2u
xc11  c11  vdd cap_cmim w=2u l=2u
xc12  c12  vdd cap_cmim w=2u l=2u
xc13  c13  vdd cap_cmim w=2u l=2u
xc14  c14  vdd cap_cmim w=2u l=2u
xc15  c15  vdd cap_cmim w=2u l=2u

* one-shot pull-up, armed by y, fired by a_b
xp3 m m vdd vdd sg13_hv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u            $ mirror input, short for a fast edge
xp4 x m vdd vdd sg13_hv_pmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u            $ twice xp3, charges x in nanoseconds
xnc m y k vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u           $ minimum, cuts the pulse once y is low
xn3 k a_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ minimum, sets the pulse current

* stack node to vss while y is low
* With vdd_s off both devices of the stack are off, and s1 would float on
* leakage, which stalls the simulator whenever vdd or vdd_s moves. k gets
* no such clamp: while y rises with y_b still high, a clamp on k fires the
* one-shot against the stack and holds y at mid-rail.
xcs s1 y_b vss vss sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u       $ minimum

* output inverters
xp5 y x vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u              $ drives 50 fF well inside 2 us in ss
xn5 y x vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u           $ half of xp5, threshold near mid-rail
xp6 y_b y vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as xp5
xn6 y_b y vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ as xn5

* estimated wire loads
* The chain nodes c0 to c15 are shared diffusions of abutted devices.
xwa  a_b vss cparasitic c=2f
xws1 s1  vss cparasitic c=1f
xwx  x   vss cparasitic c=3f
xwm  m   vss cparasitic c=2f
xwk  k   vss cparasitic c=1f
xwy  y   vss cparasitic c=5f
xwyb y_b vss cparasitic c=5f

.ends lf_lshift

* ----------------------------------------------------------------------------
* Level shifter with enable
* ----------------------------------------------------------------------------

.subckt lf_lshift_en vdd vdd_s vss a en y y_b
xs  vdd vdd_s vss a ya ya_b lf_lshift

* y_b = nand(ya, en), y = not y_b
xpa y_b ya vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as xp5 of lf_lshift
xpb y_b en vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as xpa
xna y_b ya s  vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ twice xn5, two in series
xnb s   en vss vss sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ as xna
xp7 y  y_b vdd vdd sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u            $ as xp5 of lf_lshift
xn7 y  y_b vss vss sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ half of xp7

* estimated wire loads
xwa ya  vss cparasitic c=3f
xws s   vss cparasitic c=1f
.ends lf_lshift_en
