* wake_vdd_first bench: vdd up, then vdd_d, then pd released
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* pd follows vdd_d up and stays high until both supplies are in range.
.param up0=0 tvdd=0 tvddd=20u tpd=35u

Rsrc     iin    0      100meg
Bin      0      iin    i = 0.5*ia()

* abstol is 1e-11 A in this deck. With the sign-off default of 1e-12 A
* the slow run stopped at the release of rst_b (36.3 us), on the convergence
* test of an idle HBT (doc/failures/fast-corner-release-stop.md); with
* 1e-11 A it ran through (253.45 us, hand run of that run folder).
.options klu abstol=1e-11
.control
set xtrtol=7
save i(vread) i(vprobe) pd
tran 0.5u 435u 0 0.5u uic
meas tran ia_meas avg i(vprobe) from=385u to=435u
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
