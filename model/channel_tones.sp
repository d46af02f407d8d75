* model bench: -3 dB frequency of the enabled channel
.include benches/next_stage.spice
.include model/channel.spice

* The channel starts from its enabled operating point and takes a multitone
* at 10% of the load's IA from the start, read from 250 us on. It has the
* tones bench's form with nine tones up to 17 kHz, so that a cutoff well
* above the fast corner's is still found. The Schroeder phases of nine tones
* give a unit sum that peaks at 4.186.
Rsrc     iin    0      100meg

.func ia() {abs(i(vprobe))}
.func ramp(t0) {min(max((time - t0)/1u, 0), 1)}
.param tstart = 0
.param atone  = {0.1/4.186}
Bin      0      iin    i = atone*ia()*ramp(tstart)*(
+                        sin(2*pi*1k*(time - tstart))
+                      + sin(2*pi*3k*(time - tstart) + 5.5851)
+                      + sin(2*pi*5k*(time - tstart) + 4.1888)
+                      + sin(2*pi*7k*(time - tstart) + 2.0944)
+                      + sin(2*pi*9k*(time - tstart) + 5.5851)
+                      + sin(2*pi*11k*(time - tstart) + 2.0944)
+                      + sin(2*pi*13k*(time - tstart) + 4.1888)
+                      + sin(2*pi*15k*(time - tstart) + 5.5851)
+                      + sin(2*pi*17k*(time - tstart)))

* gmin as in the noise bench, whose operating point needs it at 70 C
.options klu gmin=1e-15

.control
optran 1 1 0 0 10u 0
set xtrtol=7
save i(vread) i(vprobe)
tran 2u 1.25m 0 2u
write tones.raw i(vread)
rusage totiter traniter tranpoints
.endc
