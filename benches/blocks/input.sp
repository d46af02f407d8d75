lf_in block bench: wake-up of the input path through the bias phase
* ============================================================================
* input.sp    lf_in wake-up with lf_bias, lf_src and a core input load
* ============================================================================
* Corner lines are for a hand run at the typical corner. For slow use mos_ss,
* res_wcs, cap_wcs, hbt_wcs, 0 C, vdd 2.7 and i0 41.43n; for fast mos_ff,
* res_bcs, cap_bcs, hbt_bcs, 70 C, vdd 3.6 and i0 63.35n. i0 is the corner's
* I0 from the lf_bias block bench. Run from a folder that holds the kit's
* .spiceinit, with PDK=ihp-sg13g2.

.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.temp 27
.param vdd = 3.3
.param i0  = 49.98n

.include ../../circuits/lf_core.spice
.include ../../circuits/lf_bias.spice
.include ../../circuits/lf_src.spice
.include ../../circuits/lf_in.spice

* abstol 1e-14, because with the default the slow corner stopped with
* "timestep too small" in lf_bias at 17 us. No KLU: with it the slow corner
* stopped the same way at 14 us, and the run takes only seconds without.
.option num_threads=1 method=gear reltol=1e-4 rshunt=1e12 abstol=1e-14 trtol=1 chgtol=1e-16

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* ten    en and boost rise, after a power-down state from the operating point
* tboost bias phase, boost falls at ten + tboost
.param ten    = 10u
.param tboost = 32u
.param tstop  = 200u
.param edge   = 10n
.param tend   = {ten + tboost}

* ----------------------------------------------------------------------------
* Supplies and logic
* ----------------------------------------------------------------------------
* Each block has its own supply source, so that lf_in's current is read alone.
* The logic comes through 1 kOhm with 10 ns edges, as from the level shifters.
Vbias    vddb   0      {vdd}
Vsrc     vdds   0      {vdd}
Vin      vddi   0      {vdd}

Ven      en_s   0      pwl(0 0 {ten} 0 {ten+edge} {vdd})
Venb     en_b_s 0      pwl(0 {vdd} {ten} {vdd} {ten+edge} 0)
Vbo      bo_s   0      pwl(0 0 {ten} 0 {ten+edge} {vdd} {tend} {vdd} {tend+edge} 0)
Vbob     bo_b_s 0      pwl(0 {vdd} {ten} {vdd} {ten+edge} 0 {tend} 0 {tend+edge} {vdd})
Ren      en_s   en     1k
Renb     en_b_s en_b   1k
Rbo      bo_s   boost  1k
Rbob     bo_b_s boost_b 1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xbias    vddb 0 en en_b boost vbp vbpc vbnc lf_bias
Xsrc     vdds vbp vbpc i0_d i0_f i0_n i0_q ia_in ia_out i_reg i_lift lf_src
Xin      vddi 0 iin ia_in i_reg core_in en en_b boost boost_b vbp lf_in

* ----------------------------------------------------------------------------
* Source and loads
* ----------------------------------------------------------------------------
* Source: 0.5 I0 DC from a cascoded transconductor, 100 MOhm and 1 pF.
* Core input: a compound diode on a lifted diode, read through Vcore. The
* core's own sources are held at 1.5 V through Vd, which reads I0.
Iin      0      iin    {0.5*i0}
Rs       iin    0      100meg
Cs       iin    0      1p

Vcore    core_in cin   0
XQt      cin    cin    mid    0 lf_core_j8
XQb      mid    mid    lift   0 lf_core_j8
XQl      lift   lift   0      0 lf_core_j8

Vld      ld     0      1.5
Vd       i0_d   ld     0
Vf       i0_f   ld     0
Vn       i0_n   ld     0
Vq       i0_q   ld     0
Vo       ia_out ld     0
Vl       i_lift ld     0

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* Names ending in _bias are read as boost falls, at the end of the bias
* phase, and _end values are means over the last 10 us. A step is the
* largest excursion in the 20 us after boost falls from the value as it
* falls, over the final value. The I0 probe sees the 10 ns edge itself
* through the gate capacitance of the sources (a few nanoseconds, some
* 20 aC), so its step starts 0.1 us later. boost_path_na is lf_in's supply
* current less its two mirror branches.
.tran 50n {tstop} 0 0.5u

.meas tran ireg_bias  find v(i_reg)  at={tend}
.meas tran ireg_end   avg  v(i_reg)  from={tstop-10u} to={tstop}
.meas tran icore_bias find i(vcore)  at={tend}
.meas tran icore_end  avg  i(vcore)  from={tstop-10u} to={tstop}
.meas tran i0_end     avg  i(vd)     from={tstop-10u} to={tstop}
.meas tran ireg_max   max  v(i_reg)  from={tend} to={tend+20u}
.meas tran ireg_min   min  v(i_reg)  from={tend} to={tend+20u}
.meas tran icore_max  max  i(vcore)  from={tend} to={tend+20u}
.meas tran icore_min  min  i(vcore)  from={tend} to={tend+20u}
.meas tran i0_bias    find i(vd)     at={tend}
.meas tran i0_max     max  i(vd)     from={tend+0.1u} to={tend+20u}
.meas tran i0_min     min  i(vd)     from={tend+0.1u} to={tend+20u}
.meas tran iin_pd     avg  i(vin)    from=1u to={ten-1u}
.meas tran iin_boost  avg  i(vin)    from={ten+2u} to={tend}
.meas tran iin_on     avg  i(vin)    from={tstop-10u} to={tstop}
.meas tran ibias_on   avg  i(vbias)  from={tstop-10u} to={tstop}
.meas tran isrc_on    avg  i(vsrc)   from={tstop-10u} to={tstop}

.meas tran ireg_v            param='ireg_end'
.meas tran ireg_bias_err_pct param='100*abs(ireg_bias-ireg_end)/ireg_end'
.meas tran ireg_step_pct     param='100*max(abs(ireg_max-ireg_bias),abs(ireg_min-ireg_bias))/ireg_end'
.meas tran icore_na          param='icore_end*1e9'
.meas tran icore_bias_err_pct param='100*abs(icore_bias-icore_end)/icore_end'
.meas tran icore_step_pct    param='100*max(abs(icore_max-icore_bias),abs(icore_min-icore_bias))/icore_end'
.meas tran i0_na             param='i0_end*1e9'
.meas tran i0_step_pct       param='100*max(abs(i0_max-i0_bias),abs(i0_min-i0_bias))/i0_end'
.meas tran in_pd_na          param='-iin_pd*1e9'
.meas tran in_boost_ua       param='-iin_boost*1e6'
.meas tran in_on_ua          param='-iin_on*1e6'
.meas tran boost_path_na     param='(-iin_on-2*icore_end)*1e9'
.meas tran all_on_ua         param='-(iin_on+ibias_on+isrc_on)*1e6'

.save v(i_reg) v(iin) v(lift) i(vcore) i(vd) i(vin) i(vbias) i(vsrc)

.end
