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

.control
op
* Each test is true only where its vectors exist, so a missing one quits.
* gt and lt, because > and < redirect output in the control language.
let en_ok  = v(xdut.en) gt 0.8*v(vdd)
let iso_ok = v(xdut.iso) lt 0.2*v(vdd)
let pre_ok = v(xdut.pre) lt 0.2*v(vdd)
let ia_ok  = abs(i(vprobe)) gt 10n
let enabled = en_ok and iso_ok and pre_ok and ia_ok
if enabled
  echo "noise: macro enabled at the operating point"
else
  echo "noise: macro not enabled at the operating point"
  quit 1
end
noise v(sense) Iin dec 20 100 10k
setplot noise2
let in_rms_pa = inoise_total*1e12
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
