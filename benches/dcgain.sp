* dcgain bench: staircase of -0.4 IA, 0, +0.4 IA after wake-up
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tclkstop = 100.2u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()*(ramp(750u) - ramp(150u) + ramp(450u))

.control
save i(vread) i(vprobe)
tran 1u 1.05m 0 2u uic
meas tran ia_meas  avg i(vprobe) from=950u to=1.05m
meas tran out_low  avg i(vread)  from=350u to=450u
meas tran out_mid  avg i(vread)  from=650u to=750u
meas tran out_high avg i(vread)  from=950u to=1.05m
let gain_db = 20*log10((out_high - out_low)/(0.8*abs(ia_meas)))
let offset_na = out_mid*1e9
echo "gain_db = $&gain_db"
echo "offset_na = $&offset_na"
.endc
.end
