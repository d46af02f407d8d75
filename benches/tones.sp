* tones bench: -3 dB frequency from simultaneous tones at 10% modulation each
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

* Seven tones on a 500 Hz grid share one 2 ms window of whole periods. The
* filter is linear from input to output, so each tone is fitted on its own.
.param tclkstop = 100.2u
.param tstart = 150u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.1*ia()*ramp(tstart)*(sin(2*pi*2k*(time - tstart)) + sin(2*pi*5k*(time - tstart)) + sin(2*pi*6.5k*(time - tstart)) + sin(2*pi*8k*(time - tstart)) + sin(2*pi*9.5k*(time - tstart)) + sin(2*pi*11k*(time - tstart)) + sin(2*pi*13k*(time - tstart)))

.control
save i(vread) i(vprobe)
tran 1u 2.4m 0 1u uic
write tones.raw i(vread)
.endc
.end
