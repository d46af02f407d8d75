* channel bench: wake-up from pd, then 1 kHz and 32 kHz at 40% each
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tclkstop = 100.2u
.param tstart = 150u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()*(sin(2*pi*1k*(time - tstart)) + sin(2*pi*32k*(time - tstart)))*ramp(tstart)

.control
save i(vread) i(vprobe)
tran 0.5u 2.65m 0 0.5u uic
write channel.raw i(vread)
.endc
.end
