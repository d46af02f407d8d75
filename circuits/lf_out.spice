* ============================================================================
* lf_out.spice    folded output mirror and IA subtraction
* ============================================================================

.subckt lf_out vdd vss core_out iout en en_b

* fold the core output up to vdd
XMpd     core_out core_out vdd vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMpc     fold   core_out vdd   vdd sg13_hv_pmos w=2u l=20u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* turn it round to a sink at the pin
* The IA source of lf_src meets this sink at the pin, so the pin delivers IA
* less the core output, and the input inversion is undone.
XMnd     fold   fold   vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMns     iout   fold   vss    vss sg13_hv_nmos w=1u l=20u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* power-down clamps
XMu1     core_out en   vdd    vdd sg13_hv_pmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMd1     fold   en_b   vss    vss sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* estimated wire loads
XWo      core_out vss  cparasitic c=20f
XWf      fold   vss    cparasitic c=20f
XWp      iout   vss    cparasitic c=30f
.ends lf_out
