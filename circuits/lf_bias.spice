* ============================================================================
* lf_bias.spice    PTAT bias generator, cascode biases and start-up
* ============================================================================

* ----------------------------------------------------------------------------
* Junction of 16 instances
* ----------------------------------------------------------------------------

.subckt lf_bias_j16 c b e vss
XQ1 c b e vss npn13G2 Nx=1 selft=0
XQ2 c b e vss npn13G2 Nx=1 selft=0
XQ3 c b e vss npn13G2 Nx=1 selft=0
XQ4 c b e vss npn13G2 Nx=1 selft=0
XQ5 c b e vss npn13G2 Nx=1 selft=0
XQ6 c b e vss npn13G2 Nx=1 selft=0
XQ7 c b e vss npn13G2 Nx=1 selft=0
XQ8 c b e vss npn13G2 Nx=1 selft=0
XQ9 c b e vss npn13G2 Nx=1 selft=0
XQ10 c b e vss npn13G2 Nx=1 selft=0
XQ11 c b e vss npn13G2 Nx=1 selft=0
XQ12 c b e vss npn13G2 Nx=1 selft=0
XQ13 c b e vss npn13G2 Nx=1 selft=0
XQ14 c b e vss npn13G2 Nx=1 selft=0
XQ15 c b e vss npn13G2 Nx=1 selft=0
XQ16 c b e vss npn13G2 Nx=1 selft=0
.ends lf_bias_j16

.subckt lf_bias_body vdd vss en en_b boost vbp vbpc vbnc vbp_drive vbpc_drive

* ----------------------------------------------------------------------------
* Reference branches
* ----------------------------------------------------------------------------
* Each branch is four copies of the lf_src unit, so the branch carries 4*I0
* and a unit of the same gate bias carries I0. Units: 1.5u/75u main (112 um2,
* |VGS-VT| near 0.4 V at I0) under a 4u/1u cascode in weak inversion.

* P1 feeds the vst stack, P2 feeds the Q2 diode
XP1m0    p1m0  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP1c0    vst   vbpc  p1m0  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1m1    p1m1  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP1c1    vst   vbpc  p1m1  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1m2    p1m2  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP1c2    vst   vbpc  p1m2  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP1m3    p1m3  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP1c3    vst   vbpc  p1m3  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2m0    p2m0  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP2c0    vb    vbpc  p2m0  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2m1    p2m1  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP2c1    vb    vbpc  p2m1  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2m2    p2m2  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP2c2    vb    vbpc  p2m2  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XP2m3    p2m3  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XP2c3    vb    vbpc  p2m3  vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* ----------------------------------------------------------------------------
* Delta-VBE pair
* ----------------------------------------------------------------------------
* 16 against 128 single instances so that their area mismatch averages.
* Q1 carries 8/9 of the P1 branch and Qs the rest, so delta VBE is about
* nf*UT*ln 7.1.
XQ1_0    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_1    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_2    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_3    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_4    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_5    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_6    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_7    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_8    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_9    c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_10   c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_11   c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_12   c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_13   c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_14   c1    vb    vss   vss npn13G2 Nx=1 selft=0
XQ1_15   c1    vb    vss   vss npn13G2 Nx=1 selft=0

XQ2_0    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_1    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_2    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_3    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_4    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_5    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_6    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_7    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_8    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_9    vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_10   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_11   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_12   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_13   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_14   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_15   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_16   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_17   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_18   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_19   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_20   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_21   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_22   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_23   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_24   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_25   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_26   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_27   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_28   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_29   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_30   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_31   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_32   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_33   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_34   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_35   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_36   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_37   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_38   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_39   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_40   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_41   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_42   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_43   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_44   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_45   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_46   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_47   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_48   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_49   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_50   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_51   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_52   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_53   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_54   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_55   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_56   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_57   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_58   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_59   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_60   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_61   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_62   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_63   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_64   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_65   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_66   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_67   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_68   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_69   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_70   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_71   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_72   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_73   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_74   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_75   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_76   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_77   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_78   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_79   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_80   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_81   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_82   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_83   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_84   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_85   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_86   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_87   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_88   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_89   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_90   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_91   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_92   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_93   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_94   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_95   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_96   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_97   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_98   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_99   vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_100  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_101  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_102  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_103  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_104  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_105  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_106  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_107  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_108  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_109  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_110  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_111  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_112  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_113  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_114  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_115  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_116  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_117  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_118  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_119  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_120  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_121  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_122  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_123  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_124  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_125  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_126  vb    vb    re    vss npn13G2 Nx=1 selft=0
XQ2_127  vb    vb    re    vss npn13G2 Nx=1 selft=0

* 1024 squares, 265 kOhm, sets 200 nA in Q2 at 27 C
XR       re    vss   vss   rppd w=0.5u l=25u b=19

* ----------------------------------------------------------------------------
* P1 stack
* ----------------------------------------------------------------------------
* vst = 2 VBE + 17*R*I2. The PTAT drop across Rx cancels the VBE slope, so
* vst stays near 2.0 V over temperature and supply. Rx segments equal R
* for ratio matching.
XRx0     vst   rx1   vss   rppd w=0.5u l=25u b=19
XRx1     rx1   rx2   vss   rppd w=0.5u l=25u b=19
XRx2     rx2   rx3   vss   rppd w=0.5u l=25u b=19
XRx3     rx3   rx4   vss   rppd w=0.5u l=25u b=19
XRx4     rx4   rx5   vss   rppd w=0.5u l=25u b=19
XRx5     rx5   rx6   vss   rppd w=0.5u l=25u b=19
XRx6     rx6   rx7   vss   rppd w=0.5u l=25u b=19
XRx7     rx7   rx8   vss   rppd w=0.5u l=25u b=19
XRx8     rx8   rx9   vss   rppd w=0.5u l=25u b=19
XRx9     rx9   rx10  vss   rppd w=0.5u l=25u b=19
XRx10    rx10  rx11  vss   rppd w=0.5u l=25u b=19
XRx11    rx11  rx12  vss   rppd w=0.5u l=25u b=19
XRx12    rx12  rx13  vss   rppd w=0.5u l=25u b=19
XRx13    rx13  rx14  vss   rppd w=0.5u l=25u b=19
XRx14    rx14  rx15  vss   rppd w=0.5u l=25u b=19
XRx15    rx15  rx16  vss   rppd w=0.5u l=25u b=19
XRx16    rx16  nd    vss   rppd w=0.5u l=25u b=19

* 100 nA per instance
XQd0     nd    nd    c1    vss npn13G2 Nx=1 selft=0
XQd1     nd    nd    c1    vss npn13G2 Nx=1 selft=0

* ----------------------------------------------------------------------------
* Loop driver
* ----------------------------------------------------------------------------
* Qs takes the P1 excess over Q1. Qg (twice Qs) sinks from vbp and Qh
* (a copy of Q1) sources into it through Ph, so vbp is driven both ways
* and rests where Qg and Ph2 balance, with 22 nA in Qs.
XQs0     c1    c1    vss   vss npn13G2 Nx=1 selft=0
XQs1     c1    c1    vss   vss npn13G2 Nx=1 selft=0
XQs2     c1    c1    vss   vss npn13G2 Nx=1 selft=0
XQs3     c1    c1    vss   vss npn13G2 Nx=1 selft=0
XQs4     c1    c1    vss   vss npn13G2 Nx=1 selft=0

XQg0     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg1     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg2     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg3     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg4     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg5     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg6     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg7     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg8     ng    c1    vss   vss npn13G2 Nx=1 selft=0
XQg9     ng    c1    vss   vss npn13G2 Nx=1 selft=0

* wide and short, so VGS stays low and Qg keeps 0.8 V of VCE
XMcg     vbp_drive vbx ng    vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u

XQh0     nh    vb    vss   vss npn13G2 Nx=1 selft=0
XQh1     nh    vb    vss   vss npn13G2 Nx=1 selft=0

* wide and short, as Mcg
XMch     ph    vbx   nh    vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u
* 1:2 mirror, long for matching at 22 nA
XPh      ph    ph    vdd   vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPh2a    vbp_drive ph vdd   vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XPh2b    vbp_drive ph vdd   vdd sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Internal cascode gate
* ----------------------------------------------------------------------------
* vbx, three VBE above vss, keeps the HBT collectors of the loop under
* 1.5 V. It is not taken from vst because vst drops while the stack
* charges.
* a fifth of a unit, 10 nA
XPvx     vbx   vbp   vdd   vdd sg13_hv_pmos w=0.3u l=75u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XQx0     vbx   vbx   x1    vss npn13G2 Nx=1 selft=0
XQx1     x1    x1    x2    vss npn13G2 Nx=1 selft=0
XQx2     x2    x2    vss   vss npn13G2 Nx=1 selft=0

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* Self-cascode replica: Pt runs in saturation at 22 nA with a larger
* overdrive than a unit, so the main devices get about 0.4 V of VDS at the
* slow corner and a cascoded copy works to 0.6 V from vdd.
* Prl, a copy at twice a unit, limits the replica current. vbpc then rises
* from vss slower than the main drains, which keeps every cascode on while
* vbp falls at enable.
XPrl     xt    vbp   vdd   vdd sg13_hv_pmos w=1.5u l=37.5u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* W/L a quarter of a unit
XPt      x     vbpc  xt    vdd sg13_hv_pmos w=0.4u l=75u as=0.136p ad=0.136p ps=1.48u pd=1.48u
* same as the unit cascode
XPrc     vbpc_drive vbpc x     vdd sg13_hv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* Q1 copies, 22 nA
XQr0     nr    vb    vss   vss npn13G2 Nx=1 selft=0
XQr1     nr    vb    vss   vss npn13G2 Nx=1 selft=0
* wide and short, as Mcg
XMcr     vbpc_drive vbx nr    vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* Ms kicks the loop out of its zero state: with vst at vss it pulls vbp
* into vst until vst is within a threshold of vbp. It is off at the
* operating point, where vbp - vst is at most 0.55 V.
* switch, minimum length
XMse     ns1   en_b  vbp_drive vdd sg13_hv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* short, for a strong kick
XMs      vst   vst   ns1   vdd sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* Detector: Pdet (half a unit) against Qdet (a fifth of Qs). Below about half
* the final current Qs carries most of P1 and Qdet wins, s is low and Msn
* pulls vbp down. At the operating point Pdet wins and only Qdet's 4 nA flow.
* s is held low in power-down so that the pull acts from the first instant.
* half a unit, short to keep its channel charge small
XPdet    s     vbp   vdd   vdd sg13_hv_pmos w=0.3u l=30u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* wide and short, as Mcg
XMcd     s     vbx   nq    vss sg13_hv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.7u pd=20.7u
XQdet    nq    c1    vss   vss npn13G2 Nx=1 selft=0
* inverter, long to limit the crossover current
XMi1     sb    s     vdd   vdd sg13_hv_pmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMi2     sb    s     vss   vss sg13_hv_nmos w=0.5u l=2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* pulls on vbp and vbpc, NMOS to avoid the body effect of a PMOS at vbp.
* vbpc needs the pull when vdd ramps with en high, since it then starts
* near vdd with every cascode off.
XMsn     vbp_drive sb nk    vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMsc     vbpc_drive sb nkc   vss sg13_hv_nmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* limit each pull to about 0.9 uA at 3.3 V, and cut it in power-down
XMske    nk    en    vss   vss sg13_hv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XMskc    nkc   en    vss   vss sg13_hv_nmos w=0.3u l=100u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* The long devices' channel charge swung nk and nkc by volts while en
* ramped with vdd, and the transient stopped. A small MIM holds each node.
XCnk     nk    vss   cap_cmim w=3u l=3u
XCnkc    nkc   vss   cap_cmim w=3u l=3u

* ----------------------------------------------------------------------------
* Boost
* ----------------------------------------------------------------------------
* Adds about 0.3 uA to the start-up pull on vbp while boost is high. It stops
* with the detector, so a long pulse adds nothing once the loop runs.
* Boost switches the small device. On the gate of the long one its falling
* edge dumped the channel charge into nk and moved I0 by 14% for 10 us.
* The long device sits below the switch with its source on vss, so that it
* holds nb at vss while boost is low. Above the switch it left nb floating
* at the far end of its channel, and the transient stopped when nk moved.
* switch, minimum length
XMbe     nk    boost nb    vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* long, about 0.3 uA at 3.3 V
XMb      nb    en    vss   vss sg13_hv_nmos w=0.3u l=300u as=0.102p ad=0.102p ps=1.28u pd=1.28u
* holds nb against the channel charge of XMb, as XCnk
XCnb     nb    vss   cap_cmim w=4u l=4u

* ----------------------------------------------------------------------------
* Cascode gate
* ----------------------------------------------------------------------------
* vbnc drives the collector cascodes of lf_core. It is a replica of the
* tallest core stack, three junctions, under a copy of one cascode with the
* same body effect, so every top collector of the core sits about at its
* base at every corner. A vbnc fixed near 2.0 V left the top devices 0.44 V
* into saturation at 0 C on the slow corner, and the output's second
* harmonic rose to -31 dBc there.
* one unit, I0; it leaves its saturation at 2.7 V and 0 C, which only
* lowers vbnc by tens of millivolts
XPn      vbnc  vbp   vdd   vdd sg13_hv_pmos w=1.5u l=75u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* one core cascode
XMn      vbnc  vbnc  nn3   vss sg13_hv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
* 16 instances a junction, 3 nA each, about 0.1 V of collector-base margin
* over the core's 0.8 nA
XQn3     nn3   nn3   nn2   vss lf_bias_j16
XQn2     nn2   nn2   nn1   vss lf_bias_j16
XQn1     nn1   nn1   vss   vss lf_bias_j16

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* vbp and ph to vdd, vbpc, vst, vbnc, vb and s to vss. vbpc goes low, not high,
* so that the cascodes are on when the mains turn on again and no main
* drain floats up to vdd and dumps its charge into an output.
* switches, minimum size
XMpu1    vbp_drive en vdd   vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpu2    ph    en    vdd   vdd sg13_hv_pmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd1    vst   en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd2    vbpc_drive en_b vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd3    vb    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd4    s     en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd17   vbnc  en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* nodes between two off devices, held at vss
* Held only by junction leakage, these nodes have about 1e-12 S to a rail,
* and Newton's method cannot settle them while large currents flow
* elsewhere. x and xt go low, not high, so that Pt and Prc stay off.
XMpd5    c1    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd6    vbx   en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd7    x1    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd8    x2    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd9    ng    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd10   nh    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd11   nr    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd12   nq    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd13   ns1   en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd14   x     en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd15   xt    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMpd16   nb    en_b  vss   vss sg13_hv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------------
XWbp     vbp   vss   cparasitic c=30f
XWbpc    vbpc  vss   cparasitic c=20f
XWst     vst   vss   cparasitic c=20f
XWbnc    vbnc  vss   cparasitic c=40f
XWvb     vb    vss   cparasitic c=10f
XWc1     c1    vss   cparasitic c=10f

.ends lf_bias_body

* ----------------------------------------------------------------------------
* Leaf
* ----------------------------------------------------------------------------
* The body splits vbp and vbpc into the devices that drive them and the gates
* that they drive. The leaf ties each pair, and the loops bench opens them.

.subckt lf_bias vdd vss en en_b boost vbp vbpc vbnc
Xbody    vdd vss en en_b boost vbp vbpc vbnc vbp vbpc lf_bias_body
.ends lf_bias
