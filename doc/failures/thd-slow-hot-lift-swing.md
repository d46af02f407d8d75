# THD over -40 dBc at the slow process and passives when hot

## Symptom

The thd bench gave -39.3 dBc (second harmonic -41.0 dB, third -45.7 dB) with ss MOS and wcs resistors, capacitors and HBTs at 70 °C and 2.7 V, against -40 dBc (`signoff sim signoff/lerlogfilter.toml thd --corner slow --at temp=70`, extracted core). The same bench gave -40.6 dBc at the slow corner itself (0 °C) and -41.9 dBc at typical in the last clean-clone sign-off run. With typical process and passives at 70 °C and 3.3 V the run stopped at the release of rst_b on the convergence test of an idle HBT of lf_bias. A hand run of its run folder with abstol at 1e-11 A gave -41.1 dBc.

## Cause

Hand runs of the slow, 70 °C deck, cut to two periods from 350 µs, took out one parasitic at a time in lf_core's extracted netlist. Each gives the THD against -39.3 dBc with everything in.

| Change in lf_core only | THD (dBc) |
|---|--:|
| collector-base capacitances of every npn13G2 at 1% (cjc, cjep, cbco) | -43.2 |
| extracted wiring capacitances removed | -41.5 |
| collector-substrate junction at 1% (cjcp) | -40.4 |
| base-emitter capacitance at 1% (cje, cbeo) | -39.6 |
| base currents at 1% (ibei, iben) | -39.1 |
| substrate capacitor Csub at zero; the kit shunts it with 400 Ω | -39.3 |
| an ideal 200 nA source into the lifted node | -43.3 |
| the lifted node held by an ideal source at its mean voltage | -43.2 |

The distortion comes from currents in the capacitance between the stack and fixed nodes: the collector-base capacitance of each follower top array (its collector is held by a cascode while its base swings), the collector-substrate junctions and the wiring to vss. Every node of the stack rides on the lifted node. lift carried only the loop currents through Qlift, about 2·IA at rest, so it swung 75 mV peak to peak with an 80% tone, and the core nodes 190 mV. With lift held by a source the core nodes swing 120 mV, the rest of the swing being the logarithm of each node's own current ratio, and the THD improves by 4 dB. Why the same circuit distorts 1.3 dB more at 70 °C than at 0 °C was not isolated.

## Fix

lf_src feeds 2·I0 into lift through a cascoded copy, and Qlift has 128 instances in place of 64, so lift sits at its former level. lift drops out of every loop, so the copy's error and noise do not reach the output. lift is now a port of lf_core, and the layout has two more Qlift rows and a lift pin.

With lift held, the capacitance of n_c1 and n_c2 to vss adds to C1 and C2 in full. In an .ac run of lf_in, lf_core and lf_out on bench currents the cutoff fell from 7.76 to 7.51 kHz (benches/blocks/core_ac.sp, typical, extracted core), and the tones bench gave 7.57 and 5.91 kHz at typical and slow, under the 6.0 kHz limit. Every MIM of the core is therefore 3.7% smaller in area (units of 35.67 µm, fixed parts of 12.70 and 34.89 µm). The tones bench then gives 7.82 and 6.13 kHz.

## Attempts

| Attempt | Change | Figure | Kept |
|---|---|---|---|
| 1 | ideal source of 100, 200 or 400 nA into lift (diagnostic) | -43.0, -43.3 and -43.3 dBc at slow and 70 °C | the 2·I0 level was kept for the circuit |
| 2 | lf_src copy of 2·I0 into lift, Qlift of 128 instances | -43.1 dBc at slow and 70 °C, -43.9 at slow, -45.1 at typical, -45.7 at fast; cutoff 5.91 kHz at slow | no, the cutoff row failed at slow |
| 3 | attempt 2 with every MIM 3.7% smaller in area | -43.2 dBc at slow and 70 °C, -44.1 at slow, -45.2 at typical; cutoff 7.82 and 6.13 kHz at typical and slow | yes |

The figures of attempts 2 and 3 come from `signoff sim signoff/lerlogfilter.toml thd` and `tones` at each corner (extracted core), those of attempt 3 with abstol at 1e-11 A. The figures of the final netlist at every corner and crossing are in the datasheet and in the corner crossings datasheet.

## Listed misses

The change was to be left out if it worsened a listed miss by more than a tenth. The figures before come from the last clean-clone sign-off run of the netlist without the lift bias, those after from `signoff run signoff/lerlogfilter.toml` of the netlist with the lift bias, before the substrate tie strip along Mz (extracted core).

| Miss | Before | After |
|---|---|---|
| input-referred noise, 27 and 70 °C | 99.8 and 105.1 pA typical, 105.7 and 111.2 slow, 96.1 and 101.3 fast | 100.7 and 106.1, 107.4 and 113.0, 96.5 and 101.7 (at most +1.6%) |
| wake-up settling | 162.1, 251.0 and 158.8 µs | 154.9, 146.4 and 130.5 µs |
| input path at the end of the bias phase, slow | 0.818 | 0.864 |

The ten-sample ranges of the mismatch rows changed more: the cutoff at typical from 6.90–9.23 to 5.89–9.97 kHz, the DC gain from −0.82–1.31 to −1.61–0.97 dB. The new devices of lf_src and lf_core take their own draws, so each seed draws different values for every device after them, and the two sets of ten samples are different samples. To compare like with like, the typical runs of both mismatch decks were run again by hand from the sign-off's run folders with the gate of the lift leg in lf_src tied to vdd, which turns the 2·I0 off and keeps every draw. Per sample, the DC gain moved by at most 0.012 dB (samples 2 to 10; sample 1 stopped with the leg on), and the cutoff as listed in the following table.

| Sample | Lift leg off (kHz) | Lift leg on, sign-off run (kHz) | On over off |
|---|--:|--:|--:|
| 1 | 8.71 | stopped at the pd release | |
| 2 | 7.88 | 7.58 | 0.963 |
| 3 | 10.40 | 9.97 | 0.959 |
| 4 | 8.58 | 8.18 | 0.954 |
| 5 | 6.10 | 5.89 | 0.966 |
| 6 | 9.12 | 8.75 | 0.959 |
| 7 | 9.50 | 9.10 | 0.957 |
| 8 | 8.06 | 7.74 | 0.961 |
| 9 | 8.47 | 8.12 | 0.958 |
| 10 | 8.51 | 8.14 | 0.957 |

Every sample moves by 3.4 to 4.7%, so the spread over the samples scales with the cutoff and does not widen: samples 2 to 10 span a ratio of 1.706 with the leg off and 1.693 with it on. With the leg off the same draws already span 6.10 to 10.40 kHz, so the wider range against the earlier netlist comes from the new draws.

Qlift and the capacitors, the other parts of the change, lie outside the loop equations or add 0.03% of area mismatch. The change therefore leaves the mismatch sensitivity as it was, and it was kept.
