* ============================================================================
* lf_in.spice    regulated common-gate input and class-A offset
* ============================================================================

* ----------------------------------------------------------------------------
* Regulated input
* ----------------------------------------------------------------------------
* gate is the gate of Mcg, which lf_in ties to ireg, the drive from Ma; the
* loops bench opens the regulation loop there.

.subckt lf_in_reg vdd vss iin ia ireg gate core_in en en_b boost boost_b vbp

* IA sink at the pin
XMnad    ia     ia     vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMnas    iin    ia     vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* regulation: Ma holds the pin at its own VGS and drives the CG gate,
* loaded by the ireg source
XMa      ireg   iin    vss    vss sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMcg     drain  gate   iin    vss sg13_hv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* dominant pole of the regulation loop, below the pole at the pin
XCc      ireg   vss    cap_cmim w=50u l=50u

* input mirror into the core, IA + V/R - iin
* Small gate area keeps its pole near 400 kHz, because a slower mirror
* adds second harmonic at 1 kHz.
XMpd     drain  drain  vdd    vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpo     core_in drain vdd    vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ----------------------------------------------------------------------------
* Wake-up boost
* ----------------------------------------------------------------------------
* I0/2 alone takes about 200 us to lift ireg onto its operating point, so
* while boost is high Mbu lifts it with the boost current until the pin
* comes within about 25 mV of its regulated level. Mbr, a replica of Ma at
* four times its width, compares the pin with that level against one I0
* from vbp, and turns Mbu off below the operating point. The regulation
* then settles ireg on I0/2 alone, so nothing steps when boost falls.

* boost current, about 0.8 to 1.4 uA over the corners, independent of vbp
XMbi     bd     boost_b vdd   vdd sg13_hv_pmos w=0.9u l=100u as=0.306p ad=0.306p ps=2.48u pd=2.48u
* Mbi's channel holds about 0.7 pC while boost is high (estimate from its
* gate area). When boost falls in nanoseconds, part of it went into bd, which rose to 4.6 V at the fast
* corner, forward-biased Mbi's drain, and stopped the transient where pd
* was asserted in the bias phase. About 1 pF to vdd keeps that step near
* 0.4 V and follows vdd ramps; during boost it empties into ireg through Mbu.
XCbd     bd     vdd    cap_cmim w=26u l=26u
* follower, sources only; wide, so that bd leaves Mbi room at the slow corner
XMbu     bd     cmp    ireg   vss sg13_hv_nmos w=8u l=1u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* comparator: four times Ma against one I0, so it trips at half the density
XMbr     cmp    iin    vss    vss sg13_hv_nmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* W/L of an lf_src unit, small area
XMbp     cmp    bg     vdd    vdd sg13_hv_pmos w=0.5u l=25u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* The reference is switched at its gate. Switched at the drain, its channel
* charge moved vbp and I0 by 2% when boost fell. Mbh is weak because it
* overlaps with Mbg during the edge and would tie vbp to vdd.
XMbg     bg     boost_b vbp   vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbh     bg     boost  vdd    vdd sg13_hv_pmos w=0.3u l=20u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ----------------------------------------------------------------------------
* Clamps
* ----------------------------------------------------------------------------
* The pin is held at vss in power-down. Left open, the source charges it to
* about 2.5 V, and it took some 60 us to come down through the IA sink.
XMoff    ireg   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMpin    iin    en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd1     ia     en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMu1     drain  en     vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* cmp starts high, so the follower conducts before vbp is up
XMbc     cmp    en     vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
* bd is held at vdd while boost is low and en high. Left open, it was
* lifted to 6.5 V through the gate of Mbi when boost fell, and the
* transient stopped there. Mbke opens the path in power-down, where cmp
* holds Mbu on into the clamped ireg.
XMbk     nbk    boost  vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMbke    bd     en_b   nbk    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads
XWi      iin    vss    cparasitic c=30f
XWg      ireg   vss    cparasitic c=10f
XWh      gate   vss    cparasitic c=5f
XWd      drain  vss    cparasitic c=20f
XWc      core_in vss   cparasitic c=20f
XWb      bd     vss    cparasitic c=5f
XWk      nbk    vss    cparasitic c=2f
XWm      cmp    vss    cparasitic c=10f
XWr      bg     vss    cparasitic c=5f
.ends lf_in_reg

* ----------------------------------------------------------------------------
* Input
* ----------------------------------------------------------------------------

.subckt lf_in vdd vss iin ia ireg core_in en en_b boost boost_b vbp
XReg     vdd vss iin ia ireg ireg core_in en en_b boost boost_b vbp lf_in_reg
.ends lf_in
