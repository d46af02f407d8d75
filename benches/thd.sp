* thd bench: 1 kHz at 80% modulation, three periods after settling
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tstart = 100u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.8*ia()*sin(2*pi*1k*(time - tstart))*ramp(tstart)

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe)
tran 5u 3.35m 0 5u
write thd.raw i(vread)
.endc
.end
