* headroom bench: vdd ramped down from 3.0 V under a DC input
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* The macro wakes up at 3.0 V, then vdd falls by 0.8 V in 1 ms, slowly
* against every time constant of the loops and the bias. The lowest supply
* is where the output has moved by 1% of IA, or I0 by 1%, from its value
* at 3.0 V. I0 is read from the Q3 compound junction, whose slope is
* 2.036 UT.
.param vtop=3.0 vbot=2.2 tramp0=300u tramp1=1.3m
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()
Bi0      i0log  0      v = (v(xdut.i0_d) - v(xdut.n_c2))/(2.036*8.617e-5*(temper + 273.15))

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe) i0log
tran 5u 1.3m 0 5u
meas tran ia_meas avg i(vprobe) from=250u to=300u
meas tran out_ref avg i(vread)  from=250u to=300u
meas tran i0_ref  avg v(i0log)  from=250u to=300u
let dev_out = abs(i(vread) - out_ref) - 0.01*abs(ia_meas)
let dev_i0 = abs(exp(v(i0log) - i0_ref) - 1) - 0.01

* Each time stays at the end of the ramp where its quantity never leaves
* the band, so the figure is then the bottom of the ramp.
let t_out = 1.3e-3
let t_i0 = 1.3e-3
meas tran t_out when dev_out=0 rise=1 from=300u
meas tran t_i0 when dev_i0=0 rise=1 from=300u
let t_fail = t_out
if t_i0 < t_out
  let t_fail = t_i0
end
let vmin_v = 3.0 - 0.8*(t_fail - 300e-6)/1e-3
echo "vmin_v = $&vmin_v"
.endc
.end
