* ============================================================================
* harness.spice    supplies, clock, source impedance and load
* ============================================================================
* A deck overrides these after the include: vdd ramp (vtop, vbot, tramp0,
* tramp1), vdd_d scale (dscale), pd release (tpd) and pd level at the start
* (pdhigh), and adds its own stimulus Iin. The load has a supply of its own,
* so the supply rows count the macro alone.

.param vtop={vdd} vbot={vdd} tramp0=1 tramp1=2
.param dscale=1 pdhigh=1 tpd=15u tsup=10u tclkstop=1

Vdd      vdd    0      pwl(0 0 {tsup} {vtop} {tramp0} {vtop} {tramp1} {vbot})
Vddd     vdd_d  0      pwl(0 0 {tsup} {vdd_d*dscale})
Vclk     clk_src 0      pulse(0 {vdd_d*dscale} {tsup+0.5u} 5n 5n 495n 1u)
Vpd      pd_src 0      pwl(0 0 {tsup} {vdd_d*dscale*pdhigh} {tpd} {vdd_d*dscale*pdhigh} {tpd+10n} 0)

* logic drivers with 1 kOhm source impedance
* Long decks stop the clock at tclkstop, in a low phase after the wake-up,
* because every clock edge costs the whole netlist small time steps.
Bclk     clk_gate 0     v = v(clk_src) * (time < tclkstop ? 1 : 0)
Rclk     clk_gate clk  1k
Rpd      pd_src pd     1k

Xdut     vdd vdd_d 0 iin iout pd clk ready lerlogfilter

* source: cascoded transconductor output
Csrc     iin    0      1p

* stimulus scale: the IA that the load's own source measures
.func ia() {abs(i(vprobe))}
.func ramp(t0) {min(max((time - t0)/1u, 0), 1)}

* load: next section, read through Vread
Vddn     vdd_n  0      pwl(0 0 {tsup} {vdd})
Vread    iout   nin    0
Xload    vdd_n  0      nin ia_probe next_stage
Vprobe   ia_probe 0    1.5
