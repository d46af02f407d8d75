* headroom bench: vdd ramped down from 3.0 V under a DC input
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tclkstop = 100.2u
.param vtop=3.0 vbot=2.2 tramp0=300u tramp1=2.3m
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()

.control
save i(vread) i(vprobe)
tran 1u 2.3m 0 2u uic
meas tran ia_meas avg i(vprobe) from=200u to=300u
meas tran out_ref avg i(vread)  from=200u to=300u
let dev = abs(i(vread) - out_ref) - 0.01*abs(ia_meas)
let t_fail = 2.3e-3
meas tran t_fail when dev=0 rise=1 from=300u
let vmin_v = 3.0 - 0.8*(t_fail - 300e-6)/2e-3
echo "vmin_v = $&vmin_v"
.endc
.end
