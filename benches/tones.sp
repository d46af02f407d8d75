* tones bench: -3 dB frequency from a multitone at 10% modulation
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* Seven tones at odd multiples of 1 kHz share one 1 ms window, and their
* second-order products fall on even multiples, away from every tone.
* Schroeder phases keep the crest low. The unit-amplitude sum peaks at
* 3.606, so each tone is 0.1/3.606 of IA and the composite peak is 10% of IA.
.param tstart = 100u
.param atone  = {0.1/3.606}
Rsrc     iin    0      100meg
Bin      0      iin    i = atone*ia()*ramp(tstart)*(
+                        sin(2*pi*1k*(time - tstart))
+                      + sin(2*pi*3k*(time - tstart) + 5.3856)
+                      + sin(2*pi*5k*(time - tstart) + 3.5904)
+                      + sin(2*pi*7k*(time - tstart) + 0.8976)
+                      + sin(2*pi*9k*(time - tstart) + 3.5904)
+                      + sin(2*pi*11k*(time - tstart) + 5.3856)
+                      + sin(2*pi*13k*(time - tstart)))

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe)
tran 2u 1.35m 0 2u
write tones.raw i(vread)
.endc
.end
