* thd bench: 1 kHz at 80% modulation, three periods after settling
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tstart = 100u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.8*ia()*sin(2*pi*1k*(time - tstart))*ramp(tstart)

.options klu
* d_cosim would cut the truncation tolerance to 1. With ff and bcs at
* 2.7 V, 7 stopped the run at the pre edge at 0 C and 4 at the reset
* release at 70 C; 2 runs through both, and moves the THD by 0.001 dB
* against 1 (doc/failures/fast-corner-release-stop.md).
.control
set xtrtol=2
save i(vread) i(vprobe)
tran 5u 3.35m 0 5u
write thd.raw i(vread)
.endc
.end
