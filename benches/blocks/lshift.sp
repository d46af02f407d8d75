* lshift.sp    lf_lshift block bench, function, delay and static current

* ============================================================================
* Corner
* ============================================================================

.lib cornerMOShv.lib mos_tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
.param vdd_v   = 3.3
.param vdd_d_v = 1.2

* ============================================================================
* Netlists
* ============================================================================

.include sg13g2_stdcell.spice
.include ../../circuits/lf_lshift.spice

* ============================================================================
* Supplies and stimulus
* ============================================================================

.csparam vdd_v   = 'vdd_v'
.csparam vdd_d_v = 'vdd_d_v'

* vdd ramps up first, vdd_d ramps up at 10 us and down at 80 us with a high
vvdd   vdd   0 pwl(0 0 2u 'vdd_v')
vvdd_d vdd_d 0 pwl(0 0 10u 0 20u 'vdd_d_v' 80u 'vdd_d_v' 90u 0)
vvss   vss   0 0

* a comes from a kit buffer on vdd_d, so it collapses with vdd_d
vin    in_src 0 pwl(0 0 40u 0 40.005u 'vdd_d_v' 65u 'vdd_d_v' 65.005u 0
+                   70u 0 70.005u 'vdd_d_v')
rin    in_src in 1k
xdrv   a in vdd_d vss sg13g2_buf_1

xshift vdd vdd_d vss a y y_b lf_lshift

cy     y   0 50f
cyb    y_b 0 50f

* ============================================================================
* Analysis
* ============================================================================

.control
set num_threads=1

* same integration settings as seq.sp, fF nodes need the small chgtol
option method=gear trtol=1 chgtol=1e-16
tran 10n 110u

let a_half = vdd_d_v / 2
let y_half = vdd_v / 2
let y_10   = vdd_v * 0.1
let y_90   = vdd_v * 0.9

meas tran idd_low_a   avg i(vvdd) from=25u to=35u
meas tran idd_high_a  avg i(vvdd) from=50u to=60u
meas tran delay_rise  trig v(a) val=a_half rise=1 targ v(y) val=y_half rise=1
meas tran delay_fall  trig v(a) val=a_half fall=1 targ v(y) val=y_half fall=1
meas tran delay_b_fall trig v(a) val=a_half rise=1 targ v(y_b) val=y_half fall=1
meas tran delay_b_rise trig v(a) val=a_half fall=1 targ v(y_b) val=y_half td=60u rise=1
meas tran rise_time   trig v(y) val=y_10 rise=1 targ v(y) val=y_90 rise=1
meas tran fall_time   trig v(y) val=y_90 fall=1 targ v(y) val=y_10 fall=1
meas tran y_start     max v(y)   from=0   to=9u
meas tran y_ramp      max v(y)   from=10u to=39u
meas tran y_high      min v(y)   from=45u to=64u
meas tran y_b_high    min v(y_b) from=25u to=39u
meas tran y_off       max v(y)   from=100u to=110u
meas tran y_b_off     min v(y_b) from=100u to=110u
meas tran vdd_d_trip  find v(vdd_d) when v(y)=y_half fall=2

let delay_rise_ns         = delay_rise * 1e9
let delay_fall_ns         = delay_fall * 1e9
let delay_b_rise_ns       = delay_b_rise * 1e9
let delay_b_fall_ns       = delay_b_fall * 1e9
let rise_time_ns          = rise_time * 1e9
let fall_time_ns          = fall_time * 1e9
let idd_low_na            = -idd_low_a * 1e9
let idd_high_na           = -idd_high_a * 1e9

echo "vdd_v = $&vdd_v"
echo "vdd_d_v = $&vdd_d_v"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "delay_b_rise_ns = $&delay_b_rise_ns"
echo "delay_b_fall_ns = $&delay_b_fall_ns"
echo "rise_time_ns = $&rise_time_ns"
echo "fall_time_ns = $&fall_time_ns"
echo "idd_low_na = $&idd_low_na"
echo "idd_high_na = $&idd_high_na"
echo "y_high_v = $&y_high"
echo "y_b_high_v = $&y_b_high"
echo "y_before_vdd_d_v = $&y_start"
echo "y_during_vdd_d_ramp_v = $&y_ramp"
echo "y_with_vdd_d_off_v = $&y_off"
echo "y_b_with_vdd_d_off_v = $&y_b_off"
echo "vdd_d_trip_v = $&vdd_d_trip"
.endc

.end
