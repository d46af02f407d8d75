* channel bench: wake-up from pd, then 1 kHz and 32 kHz at 40% each
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tstart = 100u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()*(sin(2*pi*1k*(time - tstart)) + sin(2*pi*32k*(time - tstart)))*ramp(tstart)

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe)
tran 1u 1.35m 0 1u
write channel.raw i(vread)
.endc
.end
