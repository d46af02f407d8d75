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
let ok = (v(xdut.en) > 0.8*v(vdd)) & (v(xdut.iso) < 0.2*v(vdd)) & (v(xdut.pre) < 0.2*v(vdd)) & (abs(i(vprobe)) > 10n)
if ok = 0
  echo "noise: macro not enabled at the operating point"
  quit 1
end
noise v(sense) Iin dec 20 100 10k
setplot noise2
let in_rms_pa = inoise_total*1e12
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
