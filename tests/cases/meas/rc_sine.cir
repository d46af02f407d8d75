* rc_sine.cir, generator of rc_binary.raw and rc_ascii.raw (make meas-cases)
* ============================================================================
* rc_sine.cir    RC low-pass at 1 kHz with sine drive
* ============================================================================

vin   in   0    dc 0 ac 1 sin(0 1 1k)
r1    in   out  1k
vmeas out  cap  dc 0
c1    cap  0    159.155n

.control
set num_threads=1

save v(in) v(out) i(vmeas)
dc vin -1 1 0.5
tran 20u 1m 0 20u

* Noise writes nothing under an active save, so the saves are cleared first.
delete all
noise v(out) vin dec 5 100 100k

* Plots in order: dc1, tran1, noise1 (spectra), noise2 (integrated).
write rc_binary.raw dc1.all tran1.all noise1.all noise2.all
set filetype=ascii
write rc_ascii.raw dc1.all tran1.all noise1.all noise2.all
quit
.endc

.end
