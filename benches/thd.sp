* thd bench: 1 kHz at 80% modulation, five periods after settling
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tclkstop = 100.2u
.param tstart = 150u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.8*ia()*sin(2*pi*1k*(time - tstart))*ramp(tstart)

.control
save i(vread) i(vprobe)
tran 1u 6.15m 0 1u uic
write thd.raw i(vread)
.endc
.end
