* ============================================================================
* lf_in.spice    regulated common-gate input and class-A offset
* ============================================================================

.subckt lf_in vdd vss iin ia ireg core_in en en_b

* IA sink at the pin
XMnad    ia     ia     vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnas    iin    ia     vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regulation: Ma holds the pin at its own VGS and drives the CG gate,
* loaded by the ireg source
XMa      ireg   iin    vss    vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcg     drain  ireg   iin    vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dominant pole of the regulation loop, below the pole at the pin
XCc      ireg   vss    cap_cmim w=50u l=50u

* input mirror into the core, IA + V/R - iin
* Small gate area keeps its pole near 400 kHz, because a slower mirror
* adds second harmonic at 1 kHz.
XMpd     drain  drain  vdd    vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpo     core_in drain vdd    vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* power-down clamps
XMoff    ireg   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd1     ia     en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMu1     drain  en     vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads
XWi      iin    vss    cparasitic c=30f
XWg      ireg   vss    cparasitic c=10f
XWd      drain  vss    cparasitic c=20f
XWc      core_in vss   cparasitic c=20f
.ends lf_in
