* seq.sp    lf_seq gate-level netlist, sequence and power-down current

* ============================================================================
* Corner
* ============================================================================

.lib cornerMOSlv.lib mos_tt
.temp 27
.param vdd_d_v = 1.2

* ============================================================================
* Netlists
* ============================================================================

.include sg13g2_stdcell.spice
.include ../../build/lf_seq.spice

* ============================================================================
* Supplies and stimulus
* ============================================================================

.param period  = 1u
.param edge    = 5n
.param release = 12.7u
.param again   = 72u
.csparam vdd_d_v   = 'vdd_d_v'
.csparam period_s  = 'period'
.csparam release_s = 'release'

vdd_d  vdd_d 0 'vdd_d_v'
vss    vss   0 0

* clk and pd come from 1 kOhm sources with 5 ns edges
vclk   clk_src 0 pulse(0 'vdd_d_v' 0 'edge' 'edge' 'period/2-edge' 'period')
rclk   clk_src clk 1k
vpd    pd_src  0 pwl(0 'vdd_d_v' 'release' 'vdd_d_v' 'release+edge' 0
+                    'again' 0 'again+edge' 'vdd_d_v')
rpd    pd_src  pd 1k

xseq   clk pd bias_en boost pre iso ready vdd_d vss lf_seq

* wiring and level-shifter inputs
cclk   clk     0 5f
cpd    pd      0 5f
cbias  bias_en 0 5f
cboost boost   0 5f
cpre   pre     0 5f
ciso   iso     0 5f
cready ready   0 5f

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1

* Gear integration and a small chgtol are needed here. With the defaults the
* kit flops switch on the wrong clock edge and the counter skips states.
option method=gear trtol=1 chgtol=1e-16
tran 10n 74u

let half = vdd_d_v / 2
meas tran idd_pd_a     avg i(vdd_d)   from=2u  to=12u
meas tran idd_ready_a  avg i(vdd_d)   from=60u to=70u
meas tran pd_max_bias  max v(bias_en) from=1u  to=12u
meas tran pd_max_boost max v(boost)   from=1u  to=12u
meas tran pd_max_pre   max v(pre)     from=1u  to=12u
meas tran pd_max_iso   max v(iso)     from=1u  to=12u
meas tran pd_max_ready max v(ready)   from=1u  to=12u
meas tran t_bias_rise  when v(bias_en)=half rise=1
meas tran t_boost_rise when v(boost)=half   rise=1
meas tran t_iso_rise   when v(iso)=half     rise=1
meas tran t_boost_fall when v(boost)=half   fall=1
meas tran t_pre_rise   when v(pre)=half     rise=1
meas tran t_pre_fall   when v(pre)=half     fall=1
meas tran t_iso_fall   when v(iso)=half     fall=1
meas tran t_ready_rise when v(ready)=half   rise=1
meas tran t_ready_fall when v(ready)=half   fall=1
meas tran t_bias_fall  when v(bias_en)=half fall=1
meas tran t_pd_rise    when v(pd)=half      rise=1

let idd_pd_na              = -idd_pd_a * 1e9
let idd_ready_na           = -idd_ready_a * 1e9
let pd_outputs_max_v       = vecmax(vecmax(vecmax(pd_max_bias, pd_max_boost), vecmax(pd_max_pre, pd_max_iso)), pd_max_ready)
let release_to_bias_cycles = (t_bias_rise - release_s) / period_s
let bias_to_boost_ns       = (t_boost_rise - t_bias_rise) * 1e9
let bias_to_iso_ns         = (t_iso_rise - t_bias_rise) * 1e9
let boost_cycles           = (t_boost_fall - t_boost_rise) / period_s
let pre_cycles             = (t_pre_fall - t_pre_rise) / period_s
let gap_cycles             = (t_ready_rise - t_pre_fall) / period_s
let iso_to_ready_ns        = (t_iso_fall - t_ready_rise) * 1e9
let pd_to_ready_low_ns     = (t_ready_fall - t_pd_rise) * 1e9
let pd_to_bias_low_ns      = (t_bias_fall - t_pd_rise) * 1e9

echo "vdd_d_v = $&vdd_d_v"
echo "idd_pd_na = $&idd_pd_na"
echo "idd_ready_na = $&idd_ready_na"
echo "pd_outputs_max_v = $&pd_outputs_max_v"
echo "release_to_bias_cycles = $&release_to_bias_cycles"
echo "bias_to_boost_ns = $&bias_to_boost_ns"
echo "bias_to_iso_ns = $&bias_to_iso_ns"
echo "boost_cycles = $&boost_cycles"
echo "pre_cycles = $&pre_cycles"
echo "gap_cycles = $&gap_cycles"
echo "iso_to_ready_ns = $&iso_to_ready_ns"
echo "pd_to_ready_low_ns = $&pd_to_ready_low_ns"
echo "pd_to_bias_low_ns = $&pd_to_bias_low_ns"
.endc

.end
