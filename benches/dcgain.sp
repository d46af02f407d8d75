* dcgain bench: steps of -0.4 IA and +0.4 IA after wake-up
.include circuits/lerlogfilter.spice
.include build/lf_seq_cosim.spice
.include benches/next_stage.spice
.include benches/harness.spice

* The low level is read over its last 50 us and the high level 200 to
* 250 us after the step, where the step of 0.8 IA has settled further than
* a 0.4 IA step does in 150 us. The offset is the output at zero input,
* midway between the two levels.
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.4*ia()*(2*ramp(300u) - ramp(100u))

.options klu
.control
set xtrtol=7
save i(vread) i(vprobe)
tran 5u 550u 0 5u
meas tran ia_meas  avg i(vprobe) from=500u to=550u
meas tran out_low  avg i(vread)  from=250u to=300u
meas tran out_high avg i(vread)  from=500u to=550u
let gain_db = 20*log10((out_high - out_low)/(0.8*abs(ia_meas)))
let offset_na = (out_low + out_high)/2*1e9
echo "gain_db = $&gain_db"
echo "offset_na = $&offset_na"
.endc
.end
