* ============================================================================
* lf_core.spice    Frey log-domain core, two translinear loops
* ============================================================================

* ----------------------------------------------------------------------------
* Junction arrays
* ----------------------------------------------------------------------------
* Every npn13G2 instance draws its own 10% area mismatch whatever its Nx, so
* a junction is many small instances in parallel, never one large one or m=.
* selft=0 because each device dissipates about a nanowatt.

.subckt lf_core_j8 c b e vss
XQ1 c b e vss npn13G2 Nx=1 selft=0
XQ2 c b e vss npn13G2 Nx=1 selft=0
XQ3 c b e vss npn13G2 Nx=1 selft=0
XQ4 c b e vss npn13G2 Nx=1 selft=0
XQ5 c b e vss npn13G2 Nx=1 selft=0
XQ6 c b e vss npn13G2 Nx=1 selft=0
XQ7 c b e vss npn13G2 Nx=1 selft=0
XQ8 c b e vss npn13G2 Nx=1 selft=0
.ends lf_core_j8

.subckt lf_core_j32 c b e vss
X1 c b e vss lf_core_j8
X2 c b e vss lf_core_j8
X3 c b e vss lf_core_j8
X4 c b e vss lf_core_j8
.ends lf_core_j32

.subckt lf_core_j64 c b e vss
X1 c b e vss lf_core_j32
X2 c b e vss lf_core_j32
.ends lf_core_j64

.subckt lf_core_j128 c b e vss
X1 c b e vss lf_core_j64
X2 c b e vss lf_core_j64
.ends lf_core_j128

* ----------------------------------------------------------------------------
* Capacitor unit
* ----------------------------------------------------------------------------
* 35.67 um square MIM, 1.91 pF with its edge

.subckt lf_core_cu top bot
XC1 top bot cap_cmim w=35.67u l=35.67u
.ends lf_core_cu

* ----------------------------------------------------------------------------
* Core
* ----------------------------------------------------------------------------
* Node names follow the loop equations: a input diode, b C2 node, d Q3/Q4
* bases, c1 C1 node, f Q7/Q8 bases, lift the lifted node. Compound devices
* are a top (t) and a bottom (b) array sharing one current.

.subckt lf_core_body vdd vss in out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lift cz cz_gate

* lifted node, one junction above vss
* lf_src feeds 2 I0 into lift beside the loop currents. That cuts lift's
* swing to about a third, and with it the capacitive currents of every node
* that rides on it, which bent the 80% tone when hot. Twice the instances
* keep lift at its old level.
XQlift   lift   lift   vss    vss lf_core_j128

* loop 1: Q1 Q2 Q3 Q4 Q7 Q8, each 2 x 64 instances at 0.8 nA
XQ1t     in     in     m1     vss lf_core_j64
XQ1b     m1     m1     lift   vss lf_core_j64
XQ2t     col    in     m2     vss lf_core_j64
XQ2b     m2     m2     n_c2   vss lf_core_j64
XQ3t     i0_d   i0_d   m3     vss lf_core_j64
XQ3b     m3     m3     n_c2   vss lf_core_j64
XQ4t     col4   i0_d   m4     vss lf_core_j64
XQ4b     m4     m4     n_c1   vss lf_core_j64
XQ7t     i0_f   i0_f   m7     vss lf_core_j64
XQ7b     m7     m7     n_c1   vss lf_core_j64
XQ8t     colout i0_f   m8     vss lf_core_j64
XQ8b     m8     m8     lift   vss lf_core_j64

* loop 2: Q6 sinks I6 = 2 I0 I0 / I4 from b
* Q4 feeds its collector current to a PMOS mirror, and the copy drives the
* collector of Qz. Mz closes a local loop round Qz, so Qz carries exactly
* the copy and the base current of Q6 never enters the product. Q6 has
* twice the instances of Qx, Qy and Qz, which gives the factor 2. The
* divider's errors enter the DC gain directly, so its arrays are as large
* as loop 1's.
XQx      p      p      vss    vss lf_core_j64
XQy      i0_q   i0_q   p      vss lf_core_j64
XQz      cz     i0_q   s      vss lf_core_j64
XQ6      n_c2   s      vss    vss lf_core_j128
XMz      s      cz_gate vss   vss sg13_hv_nmos w=0.3u l=40u as=0.102p ad=0.102p ps=1.28u pd=1.28u
XCz      cz     vss    cap_cmim w=16u l=16u

* I4 mirror, strong inversion for matching, small enough to stay fast
XMp4d    p4     p4     vdd    vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMp4o    cz     p4     vdd    vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* capacitors, lower plates on the lifted node
* The fixed parts alone set the core during the bias phase. The junction
* arrays put poles near that section's cutoff, and with the fixed parts in
* the ratio of C2/C1 it peaked by 1.40 at 20 kHz at the slow corner and
* rang for 60 us (AC and wake_iso, extracted core). C1's fixed part is
* therefore half of that ratio's value, which damps it to 1.31; C1 loses
* 3% and the cutoff rises by about 1.5%.
* Every size counts the capacitance of n_c1 and n_c2 to vss, which adds to
* C1 and C2 in full because lift barely moves.
XC1fix   n_c1   lift   cap_cmim w=12.7u l=12.7u
XC2fix   n_c2   lift   cap_cmim w=34.89u l=34.89u
XC1a     c1_top lift   lf_core_cu
XC1b     c1_top lift   lf_core_cu
XC1c     c1_top lift   lf_core_cu
XC1d     c1_top lift   lf_core_cu
XC2a     c2_top lift   lf_core_cu
XC2b     c2_top lift   lf_core_cu
XC2c     c2_top lift   lf_core_cu
XC2d     c2_top lift   lf_core_cu
XC2e     c2_top lift   lf_core_cu
XC2f     c2_top lift   lf_core_cu
XC2g     c2_top lift   lf_core_cu
XC2h     c2_top lift   lf_core_cu
XC2i     c2_top lift   lf_core_cu
XC2j     c2_top lift   lf_core_cu
XC2k     c2_top lift   lf_core_cu
XC2l     c2_top lift   lf_core_cu
XC2m     c2_top lift   lf_core_cu
XC2n     c2_top lift   lf_core_cu
XC2o     c2_top lift   lf_core_cu

* isolation switches, on while iso is low
XMs1     n_c1   iso_b  c1_top vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMs2     n_c2   iso_b  c2_top vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* 2 I0 sink at c1, long devices for matching
XMnref   i0_n   i0_n   vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnc1a   n_c1   i0_n   vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnc1b   n_c1   i0_n   vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* collector cascodes, wide and short so they sit deep in weak inversion.
* vbnc is a replica of the stack under one of them, so each top collector
* sits just above its base at every corner, and no VCE follows vdd.
XMcc     vdd    vbnc   col    vss sg13_hv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMc4     p4     vbnc   col4   vss sg13_hv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u
XMco     out    vbnc   colout vss sg13_hv_nmos w=40u l=0.5u as=13.6p ad=13.6p ps=80.68u pd=80.68u

* power-down clamps: every node of the loops is held at a rail, so the
* capacitors start from 0 V and no junction is left floating
XMd1     in     en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd2     i0_d   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd3     i0_f   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd4     i0_q   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd5     lift   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd6     n_c1   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd7     n_c2   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd8     cz     en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd9     s      en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd10    p      en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd11    i0_n   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMu1     p4     en     vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

.ends lf_core_body

* ----------------------------------------------------------------------------
* Leaf
* ----------------------------------------------------------------------------
* The body brings out both sides of the Mz loop at cz, Qz's collector and
* Mz's gate. The leaf ties them, and the loops bench opens them.

.subckt lf_core vdd vss in out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lift
Xbody    vdd vss in out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lift cz cz lf_core_body
.ends lf_core
