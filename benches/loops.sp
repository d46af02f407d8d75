* loops bench: loop gain of every feedback loop by double injection
* The bodies come from the leaves' own files. signoff brings in a leaf's
* file only with the leaf itself, which this deck does not instantiate.
* Where a leaf is simulated from its layout, signoff drops only the leaf's
* own subcircuit from the included file, so lf_core_body here stays the
* schematic's, with no wiring capacitance.
.include circuits/lf_bias.spice
.include circuits/lf_in.spice
.include circuits/lf_core.spice
.include circuits/lf_pre.spice
.include benches/next_stage.spice

* ----------------------------------------------------------------------------
* Supplies and logic
* ----------------------------------------------------------------------------
* The logic levels come from sources through 1 kOhm instead of the
* shifters, whose keepers cost about 1,000 Newton iterations in every
* operating point. The deck starts in the enabled state, and the control
* section raises pre and iso for the precharge state.
Vdd      vdd      0      {vdd}
Vddn     vdd_n    0      {vdd}

Ven      en_s     0      {vdd}
Venb     en_b_s   0      0
Vboost   boost_s  0      0
Vboostb  boost_b_s 0     {vdd}
Vpreb    pre_b_s  0      {vdd}
Viso     iso_s    0      0
Visob    iso_b_s  0      {vdd}
Ren      en_s     en     1k
Renb     en_b_s   en_b   1k
Rboost   boost_s  boost  1k
Rboostb  boost_b_s boost_b 1k
Rpreb    pre_b_s  pre_b  1k
Riso     iso_s    iso    1k
Risob    iso_b_s  iso_b  1k

* ----------------------------------------------------------------------------
* Analog part
* ----------------------------------------------------------------------------
* The bodies of lf_bias, lf_in and lf_core and the followers of lf_pre stand
* in for their leaves, each loop node split into its driving and its driven
* side.
Xbias    vdd 0 en en_b boost vbp vbpc vbnc vbp_drive vbpc_drive lf_bias_body
Xsrc     vdd vbp vbpc i0_d i0_f i0_n i0_q ia_in iout i_reg lift lf_src
Xin      vdd 0 iin ia_in i_reg reg_gate core_in en en_b boost boost_b vbp lf_in_reg
Xcore    vdd 0 core_in core_out i0_d i0_f i0_n i0_q vbnc en en_b iso iso_b
+        n_c1 n_c2 c1_top c2_top lift cz cz_gate lf_core_body
Xout     vdd 0 core_out iout en en_b lf_out
Xctl     vdd 0 pre_b sw tail_b lf_pre_ctl
Xf1      vdd 0 vbp sw tail_b n_c1 c1_top out1 fb1 lf_pre_follower
Xf2      vdd 0 vbp sw tail_b n_c2 c2_top out2 fb2 lf_pre_follower

* source and next stage
Rsrc     iin      0      100meg
Csrc     iin      0      1p
Vread    iout     nin    0
Xload    vdd_n    0      nin ia_probe next_stage
Vprobe   ia_probe 0      1.5

* ----------------------------------------------------------------------------
* Probes
* ----------------------------------------------------------------------------
* Each E runs from the driving to the driven side, and each G feeds the
* driven side. All carry the one AC source exc, scaled by gains that the
* control section sets point by point. A follower opens at its output, so
* that its loop holds both the feedback gate and the path through Sout, the
* switched part, lift and the core back to its input.
Vexc     exc      0           dc 0 ac 1
Ebias    vbp      vbp_drive   exc 0 0
Gbias    0        vbp         exc 0 0
Ecasc    vbpc     vbpc_drive  exc 0 0
Gcasc    0        vbpc        exc 0 0
Ediv     cz_gate  cz          exc 0 0
Gdiv     0        cz_gate     exc 0 0
Ereg     reg_gate i_reg       exc 0 0
Greg     0        reg_gate    exc 0 0
Epre1    fb1      out1        exc 0 0
Gpre1    0        fb1         exc 0 0
Epre2    fb2      out2        exc 0 0
Gpre2    0        fb2         exc 0 0

* ----------------------------------------------------------------------------
* Loop gain
* ----------------------------------------------------------------------------
* Each loop needs a voltage and a current injection, and then
*   Tv = -v(drive)/v(driven)   Ti = i(E)/(1 - i(E))
*   T  = (Tv*Ti - 1)/(Tv + Ti + 2)
* (Middlebrook's double injection in Tian's form). A separate AC run for
* each injection would solve the operating point twelve times, at about 9 s
* each. Instead the injections of one state take turns in a single sweep,
* which pauses after each point while the gains move on to the next one.
* Each injection then has 10 points a decade, and Ti is interpolated onto
* the frequencies of Tv. The margin is the least of 180 deg + phase(T) over
* every unity crossing. A loop with positive feedback at its lowest point,
* or one whose gain never crosses unity, voids the run.
.control
option klu
save v(vbp) v(vbp_drive) v(vbpc) v(vbpc_drive) v(cz) v(cz_gate) v(i_reg) v(reg_gate)
save v(fb1) v(out1) v(fb2) v(out2)
save i(ebias) i(ecasc) i(ediv) i(ereg) i(epre1) i(epre2)
let high = @vdd[dc]
let per_decade = 10

foreach state run pre
  strcmp is_run $state run
  if $is_run = 0
    set loops = ( bias casc div reg )
    set probes = ( ebias gbias ecasc gcasc ediv gdiv ereg greg )
  else
    set loops = ( pre1 pre2 )
    set probes = ( epre1 gpre1 epre2 gpre2 )
    alter vpreb dc = 0
    alter viso dc = $&high
    alter visob dc = 0
  end

  let m = $#probes
  let steps = per_decade*m
  let points = 7*steps + 1
  alter $probes[1] gain = 1
  stop after 1
  ac dec $&steps 10 100meg
  let k = 1
  while k < points
    let on = k - m*floor(k/m) + 1
    let off = on - 1 + m*(on eq 1)
    set on = "$&on"
    set off = "$&off"
    alter $probes[$off] gain = 0
    alter $probes[$on] gain = 1
    let next = k + 1
    if next < points
      stop after $&next
    end
    resume
    let k = k + 1
  end
  alter $probes[$on] gain = 0
  delete all

  let f = real(frequency)
  let index = 0
  foreach loop $loops
    strcmp is_bias $loop bias
    strcmp is_casc $loop casc
    strcmp is_div $loop div
    strcmp is_reg $loop reg
    strcmp is_pre1 $loop pre1
    strcmp is_pre2 $loop pre2
    if $is_bias = 0
      let va = v(vbp_drive)
      let vb = v(vbp)
    end
    if $is_casc = 0
      let va = v(vbpc_drive)
      let vb = v(vbpc)
    end
    if $is_div = 0
      let va = v(cz)
      let vb = v(cz_gate)
    end
    if $is_reg = 0
      let va = v(i_reg)
      let vb = v(reg_gate)
    end
    if $is_pre1 = 0
      let va = v(out1)
      let vb = v(fb1)
    end
    if $is_pre2 = 0
      let va = v(out2)
      let vb = v(fb2)
    end
    let ie = i(e$loop)

    * voltage injection at p, current injection at p + 1 and p + 1 - m
    let n = floor((points - 2*index - 2)/m)
    let t = unitvec(n)*va[0]
    let ft = unitvec(n)
    let q = 0
    while q < n
      let p = 2*index + m*(q + 1)
      let tv = -va[p]/vb[p]
      let ti_next = ie[p+1]/(1 - ie[p+1])
      let ti_last = ie[p+1-m]/(1 - ie[p+1-m])
      let ti = ti_next + (ti_last - ti_next)/m
      let t[q] = (tv*ti - 1)/(tv + ti + 2)
      let ft[q] = f[p]
      let q = q + 1
    end

    let mag = mag(t)
    let ph = cph(t)*180/pi
    let k = 1
    let pm = 1e3
    let fu = 0
    let gm = 1e3
    while k < n
      if (mag[k-1] - 1)*(mag[k] - 1) <= 0
        let x = ln(mag[k-1])/(ln(mag[k-1]) - ln(mag[k]))
        let here = 180 + ph[k-1] + x*(ph[k] - ph[k-1])
        if here < pm
          let pm = here
          let fu = exp(ln(ft[k-1]) + x*(ln(ft[k]) - ln(ft[k-1])))
        end
      end
      if (ph[k-1] + 180)*(ph[k] + 180) <= 0
        let x = (ph[k-1] + 180)/(ph[k-1] - ph[k])
        let here = -20*(log10(mag[k-1]) + x*(log10(mag[k]) - log10(mag[k-1])))
        if here < gm
          let gm = here
        end
      end
      let k = k + 1
    end
    let t0_db = db(mag[0])
    let ph0 = ph[0]
    let f0 = ft[0]
    let fu_khz = fu/1e3
    echo "loop $loop: $&t0_db dB and $&ph0 deg at $&f0 Hz"
    if abs(ph0) > 150
      echo "loops: the $loop loop is positive feedback at $&f0 Hz"
      quit 1
    end
    if fu = 0
      echo "loops: the $loop loop gain does not cross unity"
      quit 1
    end
    echo "fu_{$loop}_khz = $&fu_khz"
    if gm < 1e3
      echo "gm_{$loop}_db = $&gm"
    end
    echo "pm_{$loop}_deg = $&pm"
    echo "pm_deg = $&pm"
    let index = index + 1
  end
  destroy all
end
.endc
.end
