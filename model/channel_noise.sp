* dynrange bench: input-referred noise of the enabled channel
.include benches/next_stage.spice
.include model/channel.spice

* As in the noise bench: the source resistor's noise belongs to the source,
* the output current is read as a voltage, and the noise is integrated from
* 100 Hz to 10 kHz. The enabled state is checked on the operating point that
* the noise comes from.
Rsrc     iin    0      100meg noisy=0
Iin      0      iin    dc 0 ac 1
Hsense   sense  0      Vread 1

.options keepopinfo gmin=1e-15

.control
optran 1 1 0 0 10u 0
noise v(sense) Iin dec 20 100 10k

setplot op1
let ia_load = abs(i(vprobe))
let ia_in   = abs(@n.xsrc.xmi.nsg13_hv_pmos[ids])/ia_load
let i0_d    = abs(@n.xsrc.xmd.nsg13_hv_pmos[ids])/ia_load
let ia_ok   = (ia_load gt 10n) and (ia_in gt 0.8) and (ia_in lt 1.25)
let i0_ok   = (i0_d gt 0.8) and (i0_d lt 1.25)
if ia_ok and i0_ok
  echo "dynrange: channel enabled at the operating point"
else
  echo "dynrange: channel not enabled at the operating point"
  quit 1
end

setplot noise2
let in_rms_pa = inoise_total*1e12
echo "in_rms_pa = $&in_rms_pa"
.endc
