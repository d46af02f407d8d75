* pdown bench: power-down current, clk running, then vdd_d at 0 V
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tpd = 1
.param tclkstop = 1
Rsrc     iin    0      100meg

.options method=gear reltol=1e-4
.control
save i(vdd) i(vddd)
tran 0.1u 40u 0 0.1u uic
meas tran idd_a avg i(vdd)  from=20u to=40u
meas tran idd_d avg i(vddd) from=20u to=40u
let idd_na = -(idd_a + idd_d)*1e9
echo "idd_na = $&idd_na"
alterparam dscale = 0
reset
save i(vdd) i(vddd)
tran 0.1u 40u 0 0.1u uic
meas tran idd_a avg i(vdd)  from=20u to=40u
meas tran idd_d avg i(vddd) from=20u to=40u
let idd_na = -(idd_a + idd_d)*1e9
echo "idd_na = $&idd_na"
.endc
.end
