* supply bench: enabled current after the wake-up, both supplies
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* The sequencer is the cosim view, so this figure holds both supplies of
* the macro less the static current of the 54 kit cells in their idle
* state, which the seqblock bench prints as seqblock.idle_ua. A cells-view
* block in this deck stopped the run at the release of pd.
Rsrc     iin    0      100meg

* abstol is 1e-11 A in this deck. With the sign-off default of 1e-12 A
* the run stopped at the release of rst_b (2.91 us), on the convergence
* test of an idle HBT (doc/failures/fast-corner-release-stop.md). 10 pA is
* about 1% of one junction instance's current, and the enabled current came
* out at 1.26337 uA with both 1e-11 and 1e-13 A (hand runs of this deck).
.options klu abstol=1e-11
.control
set xtrtol=7
save i(vdd) i(vddd) xdut.boost vdd
tran 0.5u 150u 0 0.5u
meas tran idd_a avg i(vdd)   from=100u to=150u
meas tran idd_d avg i(vddd)  from=100u to=150u
meas tran boost_after max v(xdut.boost) from=60u to=150u
let idd_ua = -(idd_a + idd_d)*1e6
let boost_after_v = boost_after
echo "idd_ua = $&idd_ua"
echo "boost_after_v = $&boost_after_v"
rusage traniter tranpoints trantime
.endc
.end
