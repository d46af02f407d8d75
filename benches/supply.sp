* supply bench: enabled current after wake-up, clk running
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

Rsrc     iin    0      100meg

.options method=gear reltol=1e-4
.control
save i(vdd) i(vddd)
tran 0.5u 250u 0 0.5u uic
meas tran idd_a avg i(vdd)  from=150u to=250u
meas tran idd_d avg i(vddd) from=150u to=250u
let idd_ua = -(idd_a + idd_d)*1e6
echo "idd_ua = $&idd_ua"
.endc
.end
