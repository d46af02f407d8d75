* wake bench: 0.5 I0 input, capacitors at 0 V, pd released at 2 us
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

Rsrc     iin    0      100meg
Bin      0      iin    i = 0.5*ia()

* The core input is a compound junction over lift, so its voltage gives the
* input path's current on a log scale. The slope is 2.036 UT (nf = 1.018).
Bpath    path   0      v = exp((v(xdut.core_in) - v(xdut.lift))/(2.036*8.617e-5*(temper + 273.15)))

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe) vdd pd path xdut.boost xdut.ready xdut.core_in xdut.n_c1 xdut.n_c2 xdut.lift
tran 0.5u 400u 0 0.5u
meas tran ia_meas avg i(vprobe) from=350u to=400u
let ia_abs = abs(ia_meas)
echo $&ia_abs > ia.txt

* the last fall of pd is the release that the settling counts from
let pd_half = 0.5*vecmax(v(pd))
meas tran t_release when v(pd)=$&pd_half fall=last
echo $&t_release > release.txt
write wake.raw i(vread)
rusage traniter tranpoints trantime

* state at the end of the bias phase against the state after the wake-up
let vhalf = 0.5*v(vdd)[length(v(vdd)) - 1]
meas tran t_bias when v(xdut.boost)=$&vhalf fall=1
meas tran lift_bias  find v(xdut.lift) at=t_bias
meas tran nc1_bias   find v(xdut.n_c1)       at=t_bias
meas tran nc2_bias   find v(xdut.n_c2)       at=t_bias
meas tran path_bias  find v(path)           at=t_bias
meas tran lift_final avg  v(xdut.lift) from=350u to=400u
meas tran nc1_final  avg  v(xdut.n_c1)       from=350u to=400u
meas tran nc2_final  avg  v(xdut.n_c2)       from=350u to=400u
meas tran path_final avg  v(path)           from=350u to=400u
let t_bias_us = t_bias*1e6
let lift_ratio = lift_bias/lift_final
let nc1_ratio = nc1_bias/nc1_final
let nc2_ratio = nc2_bias/nc2_final
let input_ratio = path_bias/path_final
echo "t_bias_us = $&t_bias_us"
echo "lift_ratio = $&lift_ratio"
echo "nc1_ratio = $&nc1_ratio"
echo "nc2_ratio = $&nc2_ratio"
echo "input_ratio = $&input_ratio"
.endc
.end
