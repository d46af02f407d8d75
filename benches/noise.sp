* noise bench: input-referred noise of the whole channel, 100 Hz to 10 kHz
.include circuits/lerlogfilter.spice
.include build/lf_seq_ready.spice
.include benches/next_stage.spice
.include benches/harness.spice

* The ready view holds the sequencer in its state after the wake-up, so the
* operating point is the enabled macro. The source resistor's noise belongs
* to the source.
.param pdhigh = 0 up0 = 1
Rsrc     iin    0      100meg noisy=0
Iin      0      iin    dc 0 ac 1

* output current as a voltage for .noise, outside the macro
Hsense   sense  0      Vread 1

* ----------------------------------------------------------------------------
* Operating point
* ----------------------------------------------------------------------------
* The nodesets take the run's temperature through nodeset_temp, which the
* control section sets. At the fast corner above 50 C Newton does not
* converge from them (bcs HBT card), and gmin stepping, which then has to
* find the point, takes three times as long with them as without, so that
* run goes without. keepopinfo keeps the noise analysis's own operating
* point, so the enabled state is checked on the solution that the noise
* comes from and no second operating point is solved.
.param nodeset_temp = 27
.param vdd_step = {vdd - 3.3} temp_step = {nodeset_temp - 27}
.if (nodeset_temp < 50 || vdd < 3.45)
.include benches/ready_nodesets.spice
.endif
* gmin is 1e-15 S: with the default 1e-12 S across every junction, Newton
* and gmin stepping ended in NaN at the typical corner and 70 C on the
* extracted core, where each junction carries under a nanoampere.
.options keepopinfo gmin=1e-15

.control
alterparam nodeset_temp = $temp
reset

* Newton from the nodesets, then gmin stepping. Source stepping and the
* transient operating point stay off: the latter ends wherever its 10 us
* leave the slow nodes, which need not be a DC solution.
optran 1 1 0 0 10u 0
noise v(sense) Iin dec 20 100 10k

* enabled macro: en high, iso and pre low, and IA and both I0 copies of the
* core within 20% of the load's own IA
setplot op1
let ia_load = abs(i(vprobe))
let ia_in   = abs(@n.xdut.xsrc.xmi.nsg13_hv_pmos[ids])/ia_load
let i0_d    = abs(@n.xdut.xsrc.xmd.nsg13_hv_pmos[ids])/ia_load
let i0_f    = abs(@n.xdut.xsrc.xmf.nsg13_hv_pmos[ids])/ia_load
let en_ok   = v(xdut.en) gt 0.8*v(vdd)
let iso_ok  = v(xdut.iso) lt 0.2*v(vdd)
let pre_ok  = v(xdut.pre) lt 0.2*v(vdd)
let ia_ok   = (ia_load gt 10n) and (ia_in gt 0.8) and (ia_in lt 1.25)
let i0_ok   = (i0_d gt 0.8) and (i0_d lt 1.25) and (i0_f gt 0.8) and (i0_f lt 1.25)
let enabled = en_ok and iso_ok and pre_ok and ia_ok and i0_ok
if enabled
  echo "noise: macro enabled at the operating point"
else
  echo "noise: macro not enabled at the operating point"
  quit 1
end

setplot noise2
let in_rms_pa = inoise_total*1e12
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
