* floquet bench: decay of a small disturbance on the 80% trajectory
.include circuits/lerlogfilter.spice
.include build/lf_seq_ready.spice
.include benches/next_stage.spice

* Two equal channels start from the enabled operating point of the ready
* view and take the same 80% tone, so they share every time point. Channel
* b gets a 2 us pulse of 2.5 nA after two periods, and the difference of
* the outputs then decays with the Floquet exponent. The tone lies below f0
* at every corner, because above it the disturbance falls to the numerical
* floor within one period.
.param ftone  = 6k
.param tpulse = {2/ftone}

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
* Channels
* ----------------------------------------------------------------------------
Xa       vdd vdd_d 0 iin_a iout_a pd clk ready_a lerlogfilter
Xb       vdd vdd_d 0 iin_b iout_b pd clk ready_b lerlogfilter

Rsrc_a   iin_a  0      100meg
Csrc_a   iin_a  0      1p
Rsrc_b   iin_b  0      100meg
Csrc_b   iin_b  0      1p

Vread_a  iout_a nin_a  0
Vread_b  iout_b nin_b  0
Xload_a  vdd_n  0      nin_a ia_probe_a next_stage
Xload_b  vdd_n  0      nin_b ia_probe_b next_stage
Vprobe   ia_probe_a 0  1.5
Vprobe_b ia_probe_b 0  1.5

.func ia() {abs(i(vprobe))}
Bin_a    0      iin_a  i = 0.8*ia()*sin(2*pi*ftone*time)
Bin_b    0      iin_b  i = 0.8*ia()*sin(2*pi*ftone*time)
Ipulse   0      iin_b  pwl(0 0 {tpulse} 0 {tpulse + 10n} 2.5n {tpulse + 2u} 2.5n {tpulse + 2.01u} 0)

.options klu reltol=1e-6 abstol=1e-17 vntol=1e-9 chgtol=1e-20
.control
save i(vread_a) i(vread_b)
* tpulse + 2.3 periods of 6 kHz
tran 0.2u 717u 0 0.2u
write floquet.raw i(vread_a) i(vread_b)
.endc
.end
