* wake_pd_again bench: pd asserted in the bias phase and released again
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* pd comes back for 5 us in the middle of the bias phase, and the
* settling counts from its second release.
.param tagain=20u tback=25u nclk=92

Rsrc     iin    0      100meg
Bin      0      iin    i = 0.5*ia()

* abstol is 1e-11 A in this deck. With the sign-off default of 1e-12 A
* the typical and slow runs stopped when pd rose again (20.10 and 20.17 us),
* on the convergence test of an HBT of lf_bias
* (doc/failures/fast-corner-release-stop.md). With 1e-11 A all three
* corners run to their end, and the fast run, which also ran with 1e-12 A,
* settles at 140.21 us with either (signoff sim of each corner).
.options klu abstol=1e-11
.control
set xtrtol=7
save i(vread) i(vprobe) pd
tran 0.5u 425u 0 0.5u
meas tran ia_meas avg i(vprobe) from=375u to=425u
let ia_abs = abs(ia_meas)
echo $&ia_abs > ia.txt

* the last fall of pd is the release that the settling counts from
let pd_half = 0.5*vecmax(v(pd))
meas tran t_release when v(pd)=$&pd_half fall=last
echo $&t_release > release.txt
write wake.raw i(vread)
rusage traniter tranpoints trantime
.endc
.end
