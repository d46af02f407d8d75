* ============================================================================
* harness.spice    supplies, clock, source impedance and load
* ============================================================================

* ----------------------------------------------------------------------------
* Parameters a deck may set after the include
* ----------------------------------------------------------------------------
* vdd steps (vtop until tramp0, then down to vbot at tramp1)
.param vtop={vdd} vbot={vdd} tramp0=1 tramp1=2
* supplies ramped from 0 V over tsup from tvdd and tvddd (up0 = 0, with
* uic) or up from the start
.param up0=1 tsup=10u tvdd=0 tvddd=0 dscale=1
* pd high from the start (pdhigh), released at tpd, high again from tagain
* to tback, clock cycles from tpd
.param pdhigh=1 tpd=2u tagain=1 tback=1.5 nclk=68

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdd      vdd    0      pwl(0 {vtop*up0} {tvdd+1n} {vtop*up0} {tvdd+tsup} {vtop} {tramp0} {vtop} {tramp1} {vbot})
Vddd     vdd_d  0      pwl(0 {vdd_d*dscale*up0} {tvddd+1n} {vdd_d*dscale*up0} {tvddd+tsup} {vdd_d*dscale})

* ----------------------------------------------------------------------------
* Logic drivers
* ----------------------------------------------------------------------------
* The clock source itself stops after nclk cycles, because a running PULSE
* keeps a breakpoint at every edge. 68 cycles from the release cover the
* wake-up with a few to spare. Its 50 ns edges, those of a weak driver, cost
* about 10% fewer time points than 5 ns edges.
Vclk     clk_src 0     pulse(0 {vdd_d*dscale} {tpd} 50n 50n 450n 1u {nclk})
Vpd      pd_src 0      pwl(0 {vdd_d*dscale*pdhigh*up0} {tvddd+1n} {vdd_d*dscale*pdhigh*up0}
+                            {(tvddd+tsup)*(1-up0)+2n} {vdd_d*dscale*pdhigh}
+                            {tpd} {vdd_d*dscale*pdhigh} {tpd+10n} 0
+                            {tagain} 0 {tagain+10n} {vdd_d*dscale} {tback} {vdd_d*dscale} {tback+10n} 0)
Rclk     clk_src clk   1k
Rpd      pd_src pd     1k

Xdut     vdd vdd_d 0 iin iout pd clk ready lerlogfilter

* ----------------------------------------------------------------------------
* Source and load
* ----------------------------------------------------------------------------
* The source is a cascoded transconductor output, 100 MOhm in the deck and
* 1 pF here. The load is the next section, read through Vread, on a supply
* of its own, so the supply rows count the macro alone. Its IA, through
* Vprobe, scales every stimulus to the corner.
Csrc     iin    0      1p

Vddn     vdd_n  0      pwl(0 {vdd*up0} {tsup} {vdd})
Vread    iout   nin    0
Xload    vdd_n  0      nin ia_probe next_stage
Vprobe   ia_probe 0    1.5

.func ia() {abs(i(vprobe))}
.func ramp(t0) {min(max((time - t0)/1u, 0), 1)}
