* seqblock bench: supply switch, sequencer cells and shifters through power-down cases

* ============================================================================
* Netlists
* ============================================================================

.include build/lf_seq_cells.spice

* Wake-up control as wired in the top level. The shifter outputs carry the
* gate loads of the analog blocks, estimated from their device areas.
.subckt seqblock_dut vdd vdd_d vss pd clk ready en boost pre iso
Xdsw     vdd_d vss pd vdd_s rst_b lf_dsw
Xseq     clk rst_b bias_en_d boost_d pre_d iso_d ready vdd_s vss lf_seq
Xlen     vdd vdd_s vss bias_en_d     en      en_b    lf_lshift
Xlbo     vdd vdd_s vss boost_d       boost   boost_b lf_lshift
Xlpr     vdd vdd_s vss pre_d     en  pre     pre_b   lf_lshift_en
Xlis     vdd vdd_s vss iso_d     en  iso     iso_b   lf_lshift_en

Xgen     en      vss cparasitic c=300f
Xgenb    en_b    vss cparasitic c=50f
Xgbo     boost   vss cparasitic c=400f
Xgbob    boost_b vss cparasitic c=250f
Xgpr     pre     vss cparasitic c=5f
Xgprb    pre_b   vss cparasitic c=30f
Xgis     iso     vss cparasitic c=50f
Xgisb    iso_b   vss cparasitic c=50f
.ends seqblock_dut

* ============================================================================
* Stimulus
* ============================================================================
* vdd is up from the start and vdd_d ramps with pd following it. clk runs
* from tclk on, in power-down as the pin allows, and a 2 ns low runt hits pd
* there. pd is released at trel1, a 2 ns high runt hits it in the bias
* phase, and pd is asserted again at tpd2 and released at trel2. Each
* clocked microsecond with the cells powered costs about 30 CPU s, so the
* sign-off run cuts the first wake-up two cycles into the bias phase and
* ends soon after the second release. With full = 1 pd falls into precharge
* and the second wake-up runs into the idle state. That case needs about an
* hour of CPU, more than a sign-off run may take, and at the typical corner
* it stopped on a NaN of the kit cells in the bias phase.

.param full   = 0
.param period = 1u
.param edge   = 0.5n
.param trunlo = 3u
.param trel1  = 4u
.param tclk   = 1.75u
.param trunhi = 8.2u
.param tpd2   = {full ? 45.2u : 9.1u}
.param trel2  = {tpd2 + 1.8u}
.param tend   = {full ? 113.9u : trel2 + 1.9u}
.param cycles = {ceil((tend - tclk) / period)}

Vdd      vdd    0      {vdd}
Vddd     vdd_d  0      pwl(0 0 0.5u 0 2.5u {vdd_d})
Vclk     clk_src 0     pulse(0 {vdd_d} {tclk} {edge} {edge} {period/2 - edge} {period} {cycles})
Vpd      pd_src 0      pwl(0 0 0.5u 0 2.5u {vdd_d}
+                          {trunlo} {vdd_d} {trunlo + 0.5n} 0 {trunlo + 2.5n} 0 {trunlo + 3n} {vdd_d}
+                          {trel1} {vdd_d} {trel1 + 5n} 0
+                          {trunhi} 0 {trunhi + 0.5n} {vdd_d} {trunhi + 2.5n} {vdd_d} {trunhi + 3n} 0
+                          {tpd2} 0 {tpd2 + 5n} {vdd_d}
+                          {trel2} {vdd_d} {trel2 + 5n} 0)

* logic drivers with 1 kOhm source impedance, pins with their wiring
Rclk     clk_src clk   1k
Rpd      pd_src pd     1k
Xwc      clk    0      cparasitic c=20f
Xwr      ready  0      cparasitic c=10f

Xdut     vdd vdd_d 0 pd clk ready en boost pre iso seqblock_dut

.csparam full    = {full}
.csparam vdd_v   = {vdd}
.csparam vdd_d_v = {vdd_d}
.csparam period  = {period}
.csparam trel1   = {trel1}
.csparam tpd2    = {tpd2}
.csparam trel2   = {trel2}
.csparam tend    = {tend}

* ============================================================================
* Analysis
* ============================================================================

* The kit flops need the tight charge and truncation tolerances: with the
* defaults the run stops at the reset release or the flops count wrongly.
* abstol stays at 1e-14 A here: with the sign-off default of 1e-12 A the
* slow and fast runs stopped on clk at 12.15 us.
.option klu
.options method=gear trtol=1 chgtol=1e-16 abstol=1e-14

.control
save v(vdd_d) v(pd) v(en) v(boost) v(pre) v(iso) v(ready) i(vddd)
+    v(xdut.vdd_s) v(xdut.rst_b) v(xdut.bias_en_d) v(xdut.boost_d)
+    v(xdut.pre_d) v(xdut.iso_d) v(xdut.xseq.idle) v(xdut.xseq.release_sync_0)
+    v(xdut.xseq.release_sync_1) v(xdut.xseq.count_0) v(xdut.xseq.count_1)
+    v(xdut.xseq.count_2) v(xdut.xseq.count_3) v(xdut.xseq.count_4)
tran 0.1u $&tend

* a transient that stops early leaves every figure below meaningless
let t_last = time[length(time) - 1]
if t_last lt 0.999 * tend
  echo "seqblock: the transient stopped at $&t_last s"
  quit 1
end

let vs         = v(xdut.vdd_s)
let rb         = v(xdut.rst_b)
let npts       = length(time)
let vdd_half   = vdd_v / 2
let vdd_tenth  = vdd_v / 10
let vdd_d_half = vdd_d_v / 2
let tolerance  = 0.1 * period

* ----------------------------------------------------------------------------
* Reset pulses
* ----------------------------------------------------------------------------
* A pulse ends where rst_b rises through half of vdd_s, and only a supply
* above half of vdd_d counts, because both sit near 0 V in power-down. Every
* flop must read low 5 ns before that end.

* Counts are a mean times a length, which can miss an integer by one
* rounding step, so they are rounded before any comparison.
let rb_up     = rb gt vdd_d_half
let rb_steps  = rb_up[1,npts-1] - rb_up[0,npts-2]
let releases  = floor(mean(rb_steps gt 0.5) * length(rb_steps) + 0.5)
let supplied  = vs gt vdd_d_half
let rb_rel    = (rb - 0.5 * vs) * supplied - vdd_d_v * (1 - supplied)
let ratio_min = 10
let flops_not_reset = 0
let k = 1
while k le releases
  meas tran t_rel  when rb_rel=0 rise=$&k
  meas tran vs_rel find v(xdut.vdd_s) at=$&t_rel
  meas tran vd_rel find v(vdd_d) at=$&t_rel
  let ratio = vs_rel / vd_rel
  if ratio lt ratio_min
    let ratio_min = ratio
  end
  let t_check = t_rel - 5n
  foreach node xdut.bias_en_d xdut.boost_d xdut.pre_d xdut.iso_d ready xdut.xseq.idle xdut.xseq.release_sync_0 xdut.xseq.release_sync_1 xdut.xseq.count_0 xdut.xseq.count_1 xdut.xseq.count_2 xdut.xseq.count_3 xdut.xseq.count_4
    meas tran q find v($node) at=$&t_check
    if q gt 0.5 * vs_rel
      let flops_not_reset = flops_not_reset + 1
      echo "seqblock: $node not in reset at release $&k"
    end
  end
  let k = k + 1
end

* ----------------------------------------------------------------------------
* Shifter outputs in power-down
* ----------------------------------------------------------------------------
* The second window opens 0.5 us after pd rises, which covers the runt
* filter, the reset and the shifters' fall.

let shifter_high_in_pd = 0
let t_pd_on = tpd2 + 0.5u
foreach out en boost pre iso
  meas tran y_first  max v($out) from=0 to=$&trel1
  meas tran y_second max v($out) from=$&t_pd_on to=$&trel2
  if y_first gt vdd_tenth
    let shifter_high_in_pd = shifter_high_in_pd + 1
    echo "seqblock: $out high in the first power-down"
  end
  if y_second gt vdd_tenth
    let shifter_high_in_pd = shifter_high_in_pd + 1
    echo "seqblock: $out high while pd is asserted again"
  end
end

* ----------------------------------------------------------------------------
* Phases
* ----------------------------------------------------------------------------
* After a release bias_en, boost and iso rise together on the third or
* fourth clock edge, and the count then follows the clock. Each failed check
* adds one error. The sign-off run ends soon after the second release, so
* it judges the first wake-up until pd cuts it in the bias phase.

let phase_errors = (releases ne 2)
let wakeups = 1 + full
let k = 1
while k le wakeups
  if k eq 1
    let t_from = trel1
  else
    let t_from = trel2
  end
  meas tran rel    when rb_rel=0 rise=$&k
  meas tran en_up  when v(en)=vdd_half rise=1 from=$&t_from
  meas tran bo_up  when v(boost)=vdd_half rise=1 from=$&t_from
  meas tran is_up  when v(iso)=vdd_half rise=1 from=$&t_from
  let checks = vector(3)
  let checks[0] = ((en_up - rel) gt period) & ((en_up - rel) lt 4 * period)
  let checks[1] = abs(bo_up - en_up) lt tolerance
  let checks[2] = abs(is_up - en_up) lt tolerance
  let phase_errors = phase_errors + floor(length(checks) * (1 - mean(checks)) + 0.5)
  let k = k + 1
end

if full eq 0
  * bias phase until pd
  let t_to = tpd2 - 0.1u
  meas tran t_start when v(en)=vdd_half rise=1 from=$&trel1
  let expected = floor((t_to - t_start) / period)
  let count = 0
  let weight = 1
  foreach bit 0 1 2 3 4
    meas tran q find v(xdut.xseq.count_$bit) at=$&t_to
    let count = count + weight * (q gt vdd_d_half)
    let weight = 2 * weight
  end
  meas tran bo_end find v(boost) at=$&t_to
  meas tran pr_max max v(pre) from=$&t_start to=$&t_to
  meas tran rd_max max v(ready) from=$&t_start to=$&t_to
  let checks = vector(5)
  let checks[0] = expected ge 1
  let checks[1] = count eq expected
  let checks[2] = bo_end gt vdd_half
  let checks[3] = pr_max lt vdd_tenth
  let checks[4] = rd_max lt 0.1 * vdd_d_v
  let phase_errors = phase_errors + floor(length(checks) * (1 - mean(checks)) + 0.5)
else
  * first wake-up into precharge, second one whole and into the idle state
  meas tran bo1    when v(boost)=vdd_half rise=1 from=$&trel1
  meas tran bo1f   when v(boost)=vdd_half fall=1 from=$&trel1
  meas tran pr1    when v(pre)=vdd_half rise=1 from=$&trel1
  meas tran pr1end find v(pre) at=$&tpd2
  meas tran bo2    when v(boost)=vdd_half rise=1 from=$&trel2
  meas tran bo2f   when v(boost)=vdd_half fall=1 from=$&trel2
  meas tran pr2    when v(pre)=vdd_half rise=1 from=$&trel2
  meas tran pr2f   when v(pre)=vdd_half fall=1 from=$&trel2
  meas tran is2f   when v(iso)=vdd_half fall=1 from=$&trel2
  meas tran rd2    when v(ready)=vdd_d_half rise=1 from=$&trel2
  let t_idle = rd2 + 2 * period
  meas tran en_idle min v(en)    from=$&bo2 to=$&tend
  meas tran bo_idle max v(boost) from=$&t_idle to=$&tend
  meas tran pr_idle max v(pre)   from=$&t_idle to=$&tend
  meas tran is_idle max v(iso)   from=$&t_idle to=$&tend
  meas tran rd_idle min v(ready) from=$&t_idle to=$&tend
  let checks = vector(12)
  let checks[0]  = abs(bo1f - bo1 - 32 * period) lt tolerance
  let checks[1]  = (abs(pr1 - bo1f) lt tolerance) & (pr1end gt vdd_half)
  let checks[2]  = abs(bo2f - bo2 - 32 * period) lt tolerance
  let checks[3]  = abs(pr2 - bo2f) lt tolerance
  let checks[4]  = abs(pr2f - pr2 - 24 * period) lt tolerance
  let checks[5]  = abs(rd2 - pr2f - period) lt tolerance
  let checks[6]  = abs(is2f - rd2) lt tolerance
  let checks[7]  = en_idle gt 0.9 * vdd_v
  let checks[8]  = bo_idle lt vdd_tenth
  let checks[9]  = pr_idle lt vdd_tenth
  let checks[10] = is_idle lt vdd_tenth
  let checks[11] = rd_idle gt 0.9 * vdd_d_v
  let phase_errors = phase_errors + floor(length(checks) * (1 - mean(checks)) + 0.5)

  let t_idle_from = tend - 5 * period
  meas tran idd_idle avg i(vddd) from=$&t_idle_from to=$&tend
  let idle_ua = -idd_idle * 1e6
  echo "idle_ua = $&idle_ua"
end

* ----------------------------------------------------------------------------
* Supply droop and release delay
* ----------------------------------------------------------------------------

meas tran rel1   when rb_rel=0 rise=1
meas tran rel2   when rb_rel=0 rise=2
let t_run = rel1 + period
meas tran vs_min min v(xdut.vdd_s) from=$&t_run to=$&tpd2
let droop_pct  = (vdd_d_v - vs_min) / vdd_d_v * 100
let release_us = (rel2 - trel2) * 1e6

echo "vdds_at_reset_ratio = $&ratio_min"
echo "flops_not_reset = $&flops_not_reset"
echo "shifter_high_in_pd = $&shifter_high_in_pd"
echo "phase_errors = $&phase_errors"
echo "vdds_droop_pct = $&droop_pct"
echo "reset_release_us = $&release_us"
.endc

.end
