* headroom bench: vdd ramped down from 3.0 V under a DC input
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* The macro wakes up and settles at 3.0 V for 450 us, then vdd falls by
* 0.6 V in 2.4 ms. The lowest supply is where the output has moved by 1% of
* IA, or I0 by 1%, from its settled value at 3.0 V. I0 is read from the Q3
* compound junction, whose slope is 2.036 UT.
* The reference is taken after the wake-up's tail, which at the slow corner
* still moved the output by 0.1 nA at 300 us. The ramp is slow because its
* own slope couples into the output path, 0.18 nA at 0.8 V/ms, and the band
* is only 0.42 nA wide.
.param vtop=3.0 vbot=2.4 tramp0=450u tramp1=2.85m
.csparam tramp0={tramp0}
.csparam tramp1={tramp1}
.csparam vtop={vtop}
.csparam vbot={vbot}
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()
Bi0      i0log  0      v = (v(xdut.i0_d) - v(xdut.n_c2))/(2.036*8.617e-5*(temper + 273.15))

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe) i0log
tran 5u 2.85m 0 5u
meas tran ia_meas avg i(vprobe) from=400u to=450u
meas tran out_ref avg i(vread)  from=400u to=450u
meas tran i0_ref  avg v(i0log)  from=400u to=450u
let dev_out = abs(i(vread) - out_ref) - 0.01*abs(ia_meas)
let dev_i0 = abs(exp(v(i0log) - i0_ref) - 1) - 0.01

* Each time stays at the end of the ramp where its quantity never leaves
* the band, so the figure is then the bottom of the ramp.
let t_out = tramp1
let t_i0 = tramp1
meas tran t_out when dev_out=0 rise=1 from=450u
meas tran t_i0 when dev_i0=0 rise=1 from=450u
let t_fail = t_out
if t_i0 < t_out
  let t_fail = t_i0
end
let vmin_v = vtop - (vtop - vbot)*(t_fail - tramp0)/(tramp1 - tramp0)
echo "vmin_v = $&vmin_v"
.endc
.end
