* stress bench: largest HBT collector-emitter voltage, wake-up and 80% tone
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tclkstop = 100.2u
.param tstart = 150u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.8*ia()*sin(2*pi*1k*(time - tstart))*ramp(tstart)

.options method=gear reltol=1e-4
.control
save all
tran 1u 1.2m 0 2u uic

* collector and emitter of every HBT array
let vce = vector(17)
let vce[0]  = vecmax(v(xdut.xcore.lift))
let vce[1]  = vecmax(v(xdut.core_in) - v(xdut.xcore.m1))
let vce[2]  = vecmax(v(xdut.xcore.m1) - v(xdut.xcore.lift))
let vce[3]  = vecmax(v(xdut.xcore.col) - v(xdut.xcore.m2))
let vce[4]  = vecmax(v(xdut.xcore.m2) - v(xdut.n_c2))
let vce[5]  = vecmax(v(xdut.i0_d) - v(xdut.xcore.m3))
let vce[6]  = vecmax(v(xdut.xcore.m3) - v(xdut.n_c2))
let vce[7]  = vecmax(v(xdut.xcore.col4) - v(xdut.xcore.m4))
let vce[8]  = vecmax(v(xdut.xcore.m4) - v(xdut.n_c1))
let vce[9]  = vecmax(v(xdut.i0_f) - v(xdut.xcore.m7))
let vce[10] = vecmax(v(xdut.xcore.m7) - v(xdut.n_c1))
let vce[11] = vecmax(v(xdut.xcore.colout) - v(xdut.xcore.m8))
let vce[12] = vecmax(v(xdut.xcore.m8) - v(xdut.xcore.lift))
let vce[13] = vecmax(v(xdut.xcore.p))
let vce[14] = vecmax(v(xdut.i0_q) - v(xdut.xcore.p))
let vce[15] = vecmax(v(xdut.xcore.cz) - v(xdut.xcore.s))
let vce[16] = vecmax(v(xdut.n_c2))
let vce_max_v = vecmax(vce)
echo "vce_max_v = $&vce_max_v"
.endc
.end
