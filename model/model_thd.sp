* model bench: THD of the Verilog-A model
.model lf_core_model lf_filter i0={i0} c1={c1} c2={c2} cpar={cpar} nfut={nfut}
+                              sink={sink} divider={divider}
.options method=gear reltol=1e-4
Ven      en     0      {vdd_d}
Vout     out    0      0
Ncore    in     out    en     lf_core_model

.param modulation = 0.8
.func ramp(t0) {min(max((time - t0)/1u, 0), 1)}
.param tstart = 100u
Bin      0      in     i = iin*(1 + modulation*ramp(tstart)*sin(2*pi*ftone*(time - tstart)))

.control
save i(vout)
@RUNS@
.endc
