* wake bench: 0.5 I0 input, capacitors at 0 V, pd released at 15 us
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param tclkstop = 100.2u
Rsrc     iin    0      100meg
Bin      0      iin    i = 0.5*ia()

.control
save i(vread) i(vprobe)
tran 0.5u 400u 0 0.5u uic
meas tran ia_meas avg i(vprobe) from=300u to=400u
let ia_abs = abs(ia_meas)
echo $&ia_abs > ia.txt
write wake.raw i(vread)
.endc
.end
