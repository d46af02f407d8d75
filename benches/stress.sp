* stress bench: largest HBT collector-emitter voltage, wake-up and 80% tone
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tstart = 100u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.8*ia()*sin(2*pi*1k*(time - tstart))*ramp(tstart)

* The core's inner nodes carry the flat names of its extracted netlist.
.options klu
.control
set xtrtol=7
save xdut.xbias.xbody.c1 xdut.xbias.xbody.nd xdut.xbias.xbody.ng xdut.xbias.xbody.nh
save xdut.xbias.xbody.nq xdut.xbias.xbody.nr xdut.xbias.xbody.re xdut.xbias.xbody.vb
save xdut.xbias.xbody.vbx xdut.xbias.xbody.x1 xdut.xbias.xbody.x2 xdut.xcore.xbody_col
save xdut.xcore.xbody_col4 xdut.xcore.xbody_colout xdut.xcore.cz xdut.i0_d
save xdut.i0_f xdut.i0_q xdut.core_in xdut.lift
save xdut.xcore.xbody_m1 xdut.xcore.xbody_m2 xdut.xcore.xbody_m3 xdut.xcore.xbody_m4
save xdut.xcore.xbody_m7 xdut.xcore.xbody_m8 xdut.n_c1 xdut.n_c2
save xdut.xcore.xbody_p xdut.xcore.xbody_s
tran 4u 1.35m 0 4u

* collector over emitter of every HBT array, core then bias
let vce = vector(27)
let vce[0] = vecmax(v(xdut.lift))
let d = v(xdut.core_in) - v(xdut.xcore.xbody_m1)
let vce[1] = vecmax(d)
let d = v(xdut.xcore.xbody_m1) - v(xdut.lift)
let vce[2] = vecmax(d)
let d = v(xdut.xcore.xbody_col) - v(xdut.xcore.xbody_m2)
let vce[3] = vecmax(d)
let d = v(xdut.xcore.xbody_m2) - v(xdut.n_c2)
let vce[4] = vecmax(d)
let d = v(xdut.i0_d) - v(xdut.xcore.xbody_m3)
let vce[5] = vecmax(d)
let d = v(xdut.xcore.xbody_m3) - v(xdut.n_c2)
let vce[6] = vecmax(d)
let d = v(xdut.xcore.xbody_col4) - v(xdut.xcore.xbody_m4)
let vce[7] = vecmax(d)
let d = v(xdut.xcore.xbody_m4) - v(xdut.n_c1)
let vce[8] = vecmax(d)
let d = v(xdut.i0_f) - v(xdut.xcore.xbody_m7)
let vce[9] = vecmax(d)
let d = v(xdut.xcore.xbody_m7) - v(xdut.n_c1)
let vce[10] = vecmax(d)
let d = v(xdut.xcore.xbody_colout) - v(xdut.xcore.xbody_m8)
let vce[11] = vecmax(d)
let d = v(xdut.xcore.xbody_m8) - v(xdut.lift)
let vce[12] = vecmax(d)
let vce[13] = vecmax(v(xdut.xcore.xbody_p))
let d = v(xdut.i0_q) - v(xdut.xcore.xbody_p)
let vce[14] = vecmax(d)
let d = v(xdut.xcore.cz) - v(xdut.xcore.xbody_s)
let vce[15] = vecmax(d)
let vce[16] = vecmax(v(xdut.n_c2))
let vce[17] = vecmax(v(xdut.xbias.xbody.c1))
let d = v(xdut.xbias.xbody.vb) - v(xdut.xbias.xbody.re)
let vce[18] = vecmax(d)
let d = v(xdut.xbias.xbody.nd) - v(xdut.xbias.xbody.c1)
let vce[19] = vecmax(d)
let vce[20] = vecmax(v(xdut.xbias.xbody.ng))
let vce[21] = vecmax(v(xdut.xbias.xbody.nh))
let d = v(xdut.xbias.xbody.vbx) - v(xdut.xbias.xbody.x1)
let vce[22] = vecmax(d)
let d = v(xdut.xbias.xbody.x1) - v(xdut.xbias.xbody.x2)
let vce[23] = vecmax(d)
let vce[24] = vecmax(v(xdut.xbias.xbody.x2))
let vce[25] = vecmax(v(xdut.xbias.xbody.nr))
let vce[26] = vecmax(v(xdut.xbias.xbody.nq))
let vce_max_v = vecmax(vce)
echo "vce_max_v = $&vce_max_v"
.endc
.end
