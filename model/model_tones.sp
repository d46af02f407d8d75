* model bench: -3 dB frequency of the Verilog-A model
* The model takes the parameters of the block runs and the multitone of
* model/channel_tones.sp at 10% of its class-A input.
.model lf_core_model lf_filter i0={i0} c1={c1} c2={c2} cpar={cpar} nfut={nfut}
+                              sink={sink} divider={divider}
.options method=gear reltol=1e-4
Ven      en     0      {vdd_d}
Vout     out    0      0
Ncore    in     out    en     lf_core_model

.func ramp(t0) {min(max((time - t0)/1u, 0), 1)}
.param tstart = 0
.param atone  = {0.1/4.186}
Bin      0      in     i = iin*(1 + atone*ramp(tstart)*(
+                        sin(2*pi*1k*(time - tstart))
+                      + sin(2*pi*3k*(time - tstart) + 5.5851)
+                      + sin(2*pi*5k*(time - tstart) + 4.1888)
+                      + sin(2*pi*7k*(time - tstart) + 2.0944)
+                      + sin(2*pi*9k*(time - tstart) + 5.5851)
+                      + sin(2*pi*11k*(time - tstart) + 2.0944)
+                      + sin(2*pi*13k*(time - tstart) + 4.1888)
+                      + sin(2*pi*15k*(time - tstart) + 5.5851)
+                      + sin(2*pi*17k*(time - tstart))))

.control
save i(vout)
tran 2u 1.25m 0 2u
write model_tones.raw i(vout)
.endc
