lf_pre block bench: follower offset under mismatch at the slow corner
* ============================================================================
* pre.sp    lf_pre follower offset, fixed-seed mismatch samples
* ============================================================================
* Slow corner with the kit's MOS mismatch. Run from a folder that holds the
* kit's .spiceinit, with PDK=ihp-sg13g2. The 100 samples take about 500 CPU s.

.lib cornerMOShv.lib mos_ss_mismatch
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.temp 0
.param vdd = 2.7

.include ../../circuits/lf_bias.spice
.include ../../circuits/lf_src.spice
.include ../../circuits/lf_pre.spice
.include ../../circuits/lf_core.spice

.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12

* ----------------------------------------------------------------------------
* Bias and followers
* ----------------------------------------------------------------------------
* The tails take vbp from lf_bias, loaded by the lf_src units as in the
* macro. Each follower copies one core node onto its switched part, the 4
* and 15 capacitor units of lf_core returned to lift. The core nodes and
* lift are sources at their precharge levels in the loops bench (slow):
* n_c1 0.560 V, n_c2 0.564 V, lift 0.553 V. pre_b comes low through 1 kOhm.
Vdd      vdd    0      {vdd}
Xbias    vdd    0      vdd 0 0 vbp vbpc vbnc lf_bias
Xsrc     vdd    vbp    vbpc i0_d i0_f i0_n i0_q ia_in ia_out i_reg i_lift lf_src
Vld      ld     0      1.5
Vp0      i0_d   ld     0
Vp1      i0_f   ld     0
Vp2      i0_n   ld     0
Vp3      i0_q   ld     0
Vp4      ia_in  ld     0
Vp5      ia_out ld     0
Vp6      i_reg  ld     0
Vp7      i_lift ld     0

Vpb      pre_b_s 0     0
Rpb      pre_b_s pre_b 1k
Vn1      n_c1   0      0.560
Vn2      n_c2   0      0.564
Vlift    lift   0      0.553
Xpre     vdd    0      vbp pre_b n_c1 n_c2 c1_top c2_top lf_pre

XC1a     c1_top lift   lf_core_cu
XC1b     c1_top lift   lf_core_cu
XC1c     c1_top lift   lf_core_cu
XC1d     c1_top lift   lf_core_cu
XC2a     c2_top lift   lf_core_cu
XC2b     c2_top lift   lf_core_cu
XC2c     c2_top lift   lf_core_cu
XC2d     c2_top lift   lf_core_cu
XC2e     c2_top lift   lf_core_cu
XC2f     c2_top lift   lf_core_cu
XC2g     c2_top lift   lf_core_cu
XC2h     c2_top lift   lf_core_cu
XC2i     c2_top lift   lf_core_cu
XC2j     c2_top lift   lf_core_cu
XC2k     c2_top lift   lf_core_cu
XC2l     c2_top lift   lf_core_cu
XC2m     c2_top lift   lf_core_cu
XC2n     c2_top lift   lf_core_cu
XC2o     c2_top lift   lf_core_cu

* ----------------------------------------------------------------------------
* Samples
* ----------------------------------------------------------------------------
* Sample k draws its mismatch with seed k. Each sample's offsets, output
* less input, are taken at the operating point and over inputs of 0.50 to
* 0.70 V, with both inputs swept together.
.control
let samples = 100
let first = 1
let off1 = unitvec(samples)
let off2 = unitvec(samples)
let low1 = unitvec(samples)
let high1 = unitvec(samples)
let low2 = unitvec(samples)
let high2 = unitvec(samples)
let k = 0
while k < samples
  let seed = first + k
  setseed $&seed
  if k > 0
    mc_source
  end
  op
  let off1[k] = (v(c1_top) - v(n_c1))*1e3
  let off2[k] = (v(c2_top) - v(n_c2))*1e3
  alter vn1 dc = 0.50
  alter vn2 dc = 0.50
  op
  let low1[k] = (v(c1_top) - v(n_c1))*1e3
  let low2[k] = (v(c2_top) - v(n_c2))*1e3
  alter vn1 dc = 0.70
  alter vn2 dc = 0.70
  op
  let high1[k] = (v(c1_top) - v(n_c1))*1e3
  let high2[k] = (v(c2_top) - v(n_c2))*1e3
  let k = k + 1
end

foreach name off1 off2 low1 low2 high1 high2
  let mean = mean($name)
  let sigma = sqrt(mean(($name - mean)^2)*samples/(samples - 1))
  let three = 3*sigma
  let worst = abs(mean) + three
  echo "$name mV: mean $&mean sigma $&sigma 3sigma $&three mean+3sigma $&worst"
end
.endc
.end
