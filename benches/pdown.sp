* pdown bench: power-down current of both supplies, clk running, then vdd_d at 0 V
.include circuits/lerlogfilter.spice
.include build/lf_seq_cells.spice
.include benches/next_stage.spice
.include benches/harness.spice

* The run starts from the operating point in power-down, so the mean holds
* no charging current. The harness starts its clock at the release tpd, so
* pd is released at tpd for about 20 ns only, which the runt filter of lf_dsw
* rejects, and stays high after it.
.param up0 = 1 tpd = 1u tagain = {tpd + 20n} tback = 1 nclk = 5
.param tfrom = 2u tmid = 3.5u tto = 5u
Rsrc     iin    0      100meg

.csparam tfrom = {tfrom}
.csparam tmid  = {tmid}
.csparam tto   = {tto}

.options klu chgtol=1e-16
.control
save i(vdd) i(vddd) v(xdut.vdd_s) v(ready) v(xdut.en)
tran 0.1u $&tto 0 0.1u
meas tran idd_a avg i(vdd)  from=$&tfrom to=$&tto
meas tran idd_d avg i(vddd) from=$&tfrom to=$&tto
meas tran vs_max max v(xdut.vdd_s) from=$&tfrom to=$&tto
meas tran idd_a1 avg i(vdd) from=$&tfrom to=$&tmid
meas tran idd_a2 avg i(vdd) from=$&tmid to=$&tto
let idd_na = (abs(idd_a) + abs(idd_d)) * 1e9
let idd_drift = (idd_a2 - idd_a1) / idd_a
echo "idd_drift = $&idd_drift"
let idd_vdd_na = -idd_a * 1e9
let idd_vdd_d_na = -idd_d * 1e9
echo "idd_na = $&idd_na"
echo "idd_vdd_na = $&idd_vdd_na"
echo "idd_vdd_d_na = $&idd_vdd_d_na"
echo "vdds_v = $&vs_max"

* vdd_d at 0 V, so pd and clk are at 0 V as well
alterparam dscale = 0
reset
save i(vdd) i(vddd) v(xdut.vdd_s)
tran 0.1u $&tto 0 0.1u
meas tran idd_a avg i(vdd)  from=$&tfrom to=$&tto
meas tran idd_d avg i(vddd) from=$&tfrom to=$&tto
let idd_na = (abs(idd_a) + abs(idd_d)) * 1e9
let idd_vdd_na = -idd_a * 1e9
let idd_vdd_d_na = -idd_d * 1e9
echo "idd_na = $&idd_na"
echo "idd_vdd_na = $&idd_vdd_na"
echo "idd_vdd_d_na = $&idd_vdd_d_na"
rusage traniter tranpoints trantime
.endc
.end
