* noise bench: input-referred noise of the whole channel, 100 Hz to 10 kHz
.include circuits/lerlogfilter.spice
.include benches/next_stage.spice
.include benches/harness.spice

.param pdhigh = 0
Rsrc     iin    0      100meg noisy=0
Iin      0      iin    dc 0 ac 1

* output current as a voltage for .noise, outside the macro
Hsense   sense  0      Vread 1

* The operating point has no clock history, so the sequencer is steered
* into its ready state and the deck checks that it got there.
.nodeset v(xdut.bias_en_d)={vdd_d} v(xdut.boost_d)=0 v(xdut.pre_d)=0 v(xdut.iso_d)=0 v(ready)={vdd_d}

.control
op
let ok = (v(xdut.en) > 0.8*v(vdd)) & (v(xdut.iso) < 0.2*v(vdd)) & (v(xdut.pre) < 0.2*v(vdd))
if ok = 0
  echo "noise: sequencer not in its ready state at the operating point"
  quit 1
end
noise v(sense) Iin dec 20 100 10k
setplot noise2
let in_rms_pa = inoise_total*1e12
echo "in_rms_pa = $&in_rms_pa"
.endc
.end
