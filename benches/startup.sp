* startup bench: PTAT bias after en release and after supply ramps
.include circuits/lerlogfilter.spice

.param ten = 5u tvdd = 1n trise = 1u kick = 0
Vdd      vdd    0      pwl(0 0 {tvdd} 0 {tvdd+trise} {vdd})

* en and en_b come through 1 kOhm, in place of the level shifter, so that
* the row judges lf_bias and lf_src alone. en follows vdd once released, with
* a 10 ns edge from a PWL source, whose corners are breakpoints. A B-source
* ramp alone is stepped over.
Vgate    gate     0      pwl(0 0 {ten} 0 {ten+10n} 1)
Ben      en_src   0      v = v(vdd) * v(gate)
Benb     en_b_src 0      v = v(vdd) - v(en_src)
Ren      en_src   en     1k
Renb     en_b_src en_b   1k

* reference run only: pull vbp down for 2 us to force conduction
Ikick    vbp    0      pwl(0 0 {ten} 0 {ten+10n} {kick*1u} {ten+2u} {kick*1u} {ten+2.01u} 0)
Xbias    vdd    0      en en_b 0 vbp vbpc vbnc lf_bias
Xsrc     vdd    vbp    vbpc i0_d i0_f i0_n i0_q ia_in ia_out i_reg i_lift lf_src
Vld      load   0      1.5
Vp0      i0_d   load   0
Vp1      i0_f   load   0
Vp2      i0_n   load   0
Vp3      i0_q   load   0
Vp4      ia_in  load   0
Vp5      ia_out load   0
Vp6      i_reg  load   0
Vp7      i_lift load   0

.options method=gear reltol=1e-4
.control
* reference: bias forced into conduction
alterparam kick = 1
reset
save i(vp0)
tran 0.1u 100u 0 0.1u
meas tran i_ref avg i(vp0) from=80u to=100u
set iref = $&i_ref

* en released with vdd up
alterparam kick = 0
reset
save i(vp0)
tran 0.1u 100u 0 0.1u
meas tran i_50 find i(vp0) at=55u
meas tran i_end avg i(vp0) from=80u to=100u
let bias_ratio = i_50/$iref
echo "bias_ratio = $&bias_ratio"
let bias_ratio = i_end/$iref
echo "bias_ratio = $&bias_ratio"

* vdd ramped with en following it
alterparam ten = 1n
alterparam tvdd = 5u
alterparam trise = 10u
reset
save i(vp0)
tran 0.1u 100u 0 0.1u
meas tran i_50 find i(vp0) at=65u
meas tran i_end avg i(vp0) from=80u to=100u
let bias_ratio = i_50/$iref
echo "bias_ratio = $&bias_ratio"
let bias_ratio = i_end/$iref
echo "bias_ratio = $&bias_ratio"

* en released after the vdd ramp
alterparam ten = 30u
alterparam tvdd = 5u
reset
save i(vp0)
tran 0.1u 100u 0 0.1u
meas tran i_50 find i(vp0) at=80u
meas tran i_end avg i(vp0) from=90u to=100u
let bias_ratio = i_50/$iref
echo "bias_ratio = $&bias_ratio"
let bias_ratio = i_end/$iref
echo "bias_ratio = $&bias_ratio"
.endc
.end
