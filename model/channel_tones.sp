* model bench: -3 dB frequency of the enabled channel, ready view
.include circuits/lerlogfilter.spice
.include build/lf_seq_ready.spice
.include benches/next_stage.spice

* The channel starts from the enabled operating point of the ready view, as
* in the noise and floquet benches, and takes a multitone at 10% of the
* load's IA from the start, read from 250 us on. It has the tones bench's
* form with nine tones up to 17 kHz, so that a cutoff well above the fast
* corner's is still found. The Schroeder phases of nine tones give a unit
* sum that peaks at 4.186.
.param nodeset_temp = 27
.param vdd_step = {vdd - 3.3} temp_step = {nodeset_temp - 27}

Vdd      vdd    0      {vdd}
Vddd     vdd_d  0      {vdd_d}
Vddn     vdd_n  0      {vdd}
Vpd      pd_src 0      0
Vclk     clk_src 0     0
Rpd      pd_src pd     1k
Rclk     clk_src clk   1k

Xdut     vdd vdd_d 0 iin iout pd clk ready lerlogfilter
Rsrc     iin    0      100meg
Csrc     iin    0      1p
Vread    iout   nin    0
Xload    vdd_n  0      nin ia_probe next_stage
Vprobe   ia_probe 0    1.5
.if (nodeset_temp < 50 || vdd < 3.45)
.include benches/ready_nodesets.spice
.endif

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

.options klu gmin=1e-15

.control
alterparam nodeset_temp = $temp
reset
optran 1 1 0 0 10u 0
set xtrtol=7
save i(vread) i(vprobe)
tran 2u 1.25m 0 2u
write tones.raw i(vread)
rusage totiter traniter tranpoints
.endc
.end
