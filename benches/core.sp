* core bench: -3 dB frequency of lf_core alone from a multitone at 10% modulation
.include circuits/lf_core.spice
.include circuits/lf_out.spice

* ----------------------------------------------------------------------------
* Supplies and control levels
* ----------------------------------------------------------------------------
* The core is enabled with its capacitors joined, as after the wake-up. The
* levels reach it through 1 kOhm, as from a driver.
Vdd      vdd      0      {vdd}
Vbnc     vbnc_s   0      2.0
Ven      en_s     0      {vdd}
Visob    iso_b_s  0      {vdd}
Rbnc     vbnc_s   vbnc   1k
Ren      en_s     en     1k
Renb     en_b     0      1k
Riso     iso      0      1k
Risob    iso_b_s  iso_b  1k

* ----------------------------------------------------------------------------
* PTAT bench currents
* ----------------------------------------------------------------------------
* I0 is 50 nA at 27 C and proportional to absolute temperature, as from
* lf_bias. Each source stands for a cascoded PMOS copy, 10 GOhm and 50 fF
* to vdd, which moves I0 by about 0.4%.
.func i0() {50n*(temper + 273.15)/300.15}
Bd       vdd      i0_d   i = i0()
Bf       vdd      i0_f   i = i0()
Bn       vdd      i0_n   i = i0()
Bq       vdd      i0_q   i = i0()
Bl       vdd      lift   i = 2*i0()
Rd       vdd      i0_d   10g
Rf       vdd      i0_f   10g
Rn       vdd      i0_n   10g
Rq       vdd      i0_q   10g
Rl       vdd      lift   10g
Cd       vdd      i0_d   50f
Cf       vdd      i0_f   50f
Cn       vdd      i0_n   50f
Cq       vdd      i0_q   50f
Cl       vdd      lift   50f

* ----------------------------------------------------------------------------
* Core and its next stage
* ----------------------------------------------------------------------------
Xcore    vdd 0 in core_out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b n_c1 n_c2 c1_top c2_top lift lf_core
Xout     vdd 0 core_out iout en en_b lf_out

* The output mirror sinks into a regulated node, as the next section's
* input holds it.
Vread    iout     nload  0
Vload    nload    0      0.55

* ----------------------------------------------------------------------------
* Source
* ----------------------------------------------------------------------------
* Class-A input of IA = I0 through 100 MOhm and 1 pF. Seven tones at odd
* multiples of 1 kHz share one 1 ms window, with the Schroeder phases and
* levels of the tones bench, so the composite peak is 10% of IA. They rise
* over 1 us from tstart.
.param tstart = 100u
.param atone  = {0.1/3.606}
.func ramp(t0) {min(max((time - t0)/1u, 0), 1)}
Rsrc     in       0      100meg
Csrc     in       0      1p
Bin      0        in     i = i0()*(1 + atone*ramp(tstart)*(
+                        sin(2*pi*1k*(time - tstart))
+                      + sin(2*pi*3k*(time - tstart) + 5.3856)
+                      + sin(2*pi*5k*(time - tstart) + 3.5904)
+                      + sin(2*pi*7k*(time - tstart) + 0.8976)
+                      + sin(2*pi*9k*(time - tstart) + 3.5904)
+                      + sin(2*pi*11k*(time - tstart) + 5.3856)
+                      + sin(2*pi*13k*(time - tstart))))

.options klu
.control
set xtrtol=7
save i(vread)
tran 2u 1.35m 0 2u
write tones.raw i(vread)
.endc
.end
