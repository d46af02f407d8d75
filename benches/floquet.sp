* floquet bench: decay of a small disturbance on the 80% trajectory
.include circuits/lerlogfilter.spice
.include build/lf_seq_ready.spice
.include benches/next_stage.spice

* Two equal channels start from the enabled operating point of the ready
* view and take the same 80% tone, so they share every time point. Channel
* b gets a 6 us pulse of 50 nA after one period, and the difference of the
* outputs then decays with the Floquet exponent, which meas/post.tcl fits
* over whole periods. The 5 kHz tone lies below f0 at every corner, whose
* lowest is 6.2 kHz at slow in the tones bench. The pulse leaves a difference
* of about 11% of IA. At typical the difference falls by about 400 times a
* period, and a 2 us pulse left only four of the nine phases above ten times
* the numerical floor one period later.
.param ftone  = 5k
.param tpulse = {1/ftone}
.csparam ftone = {ftone}

* nodeset temperature, set by the control section to the run's
.param nodeset_temp = 27
.param vdd_step = {vdd - 3.3} temp_step = {nodeset_temp - 27}

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
* Source, macro and load, with the nodesets of benches/ready_nodesets.spice,
* which name xdut and xload. As in the noise bench, the fast corner above
* 50 C goes without them.

.subckt channel vdd vdd_d vdd_n pd clk in
Xdut     vdd vdd_d 0 in iout pd clk ready lerlogfilter
Rsrc     in     0      100meg
Csrc     in     0      1p
Vread    iout   nin    0
Xload    vdd_n  0      nin ia_probe next_stage
Vprobe   ia_probe 0    1.5
.if (nodeset_temp < 50 || vdd < 3.45)
.include benches/ready_nodesets.spice
.endif
.ends channel

* ----------------------------------------------------------------------------
* Supplies and pins
* ----------------------------------------------------------------------------
Vdd      vdd    0      {vdd}
Vddd     vdd_d  0      {vdd_d}
Vddn     vdd_n  0      {vdd}
Vpd      pd_src 0      0
Vclk     clk_src 0     0
Rpd      pd_src pd     1k
Rclk     clk_src clk   1k

* ----------------------------------------------------------------------------
* Channels and stimulus
* ----------------------------------------------------------------------------
Xa       vdd vdd_d vdd_n pd clk in_a channel
Xb       vdd vdd_d vdd_n pd clk in_b channel

.func ia() {abs(i(v.xa.vprobe))}
Bin_a    0      in_a   i = 0.8*ia()*sin(2*pi*ftone*time)
Bin_b    0      in_b   i = 0.8*ia()*sin(2*pi*ftone*time)
Ipulse   0      in_b   pwl(0 0 {tpulse} 0 {tpulse + 10n} 50n {tpulse + 6u} 50n {tpulse + 6.01u} 0)

* ----------------------------------------------------------------------------
* Operating point and run
* ----------------------------------------------------------------------------
* abstol and chgtol are tightened, reltol is not. With reltol at 1e-5 or
* 1e-6 Newton on the two channels settles within about 1 uV but never meets
* the test, in 200 to 300 iterations, and gmin stepping fails as well. The
* tolerances cannot be tightened between the operating point and the
* transient either, because ngspice copies them into the transient when it
* starts, and an option set after a stop does not reach the resumed run.
* The floor, the difference of the channels before the pulse, is therefore
* about 1e-13 A, and the difference stays above it for one period at 5 kHz
* and not for two.
.options klu abstol=1e-16 chgtol=1e-17

.control
alterparam nodeset_temp = $temp
reset

* Newton from the nodesets, then gmin stepping, as in the noise bench
optran 1 1 0 0 10u 0
echo $&ftone > tone.txt

* pulse after one period, then 1.6 periods of decay
* The step limit of 2 us, 100 points a period, moves the exponent by 2%
* against 1 us and saves a third of the transient's iterations.
let tstop = 2.6/ftone
save i(v.xa.vread) i(v.xb.vread)
tran 2u $&tstop 0 2u
write floquet.raw i(v.xa.vread) i(v.xb.vread)
rusage totiter traniter tranpoints
.endc
.end
