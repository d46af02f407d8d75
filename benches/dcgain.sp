* dcgain bench: staircase of -0.4 IA, 0, +0.4 IA after wake-up
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* Each step holds 200 us, and each level is read over its last 50 us.
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()*(ramp(500u) - ramp(100u) + ramp(300u))

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe)
tran 5u 700u 0 5u
meas tran ia_meas  avg i(vprobe) from=650u to=700u
meas tran out_low  avg i(vread)  from=250u to=300u
meas tran out_mid  avg i(vread)  from=450u to=500u
meas tran out_high avg i(vread)  from=650u to=700u
let gain_db = 20*log10((out_high - out_low)/(0.8*abs(ia_meas)))
let offset_na = out_mid*1e9
echo "gain_db = $&gain_db"
echo "offset_na = $&offset_na"
.endc
.end
