# Sequencer leakage exceeds the power-down budget

## Symptom

The synthesised sequencer (54 kit cells, 13 flops) draws 260 nA from vdd_d in power-down at the fast corner (1.32 V, 70 °C) with clk running, and 259.5 nA with clk stopped (block deck benches/blocks/seq.sp of the first cut, since replaced by the seqblock and pdown benches). The specification allows 100 nA for both supplies of the whole macro.

## Cause

It is leakage of the low-voltage standard cells, not switching: one reset flop leaks about 12 nA at that corner. Stopping the clock at the pin removes the dynamic part only.

## Fix

The sequencer's cells now sit on a switched supply vdd_s. lf_dsw connects it to vdd_d through a 100 µm sg13_hv PMOS header whose gate follows pd, empties it through a weak NMOS while pd is high, and decouples it with a 3.8 pF MIM. pd reaches the header only through a 40 ns RC and a Schmitt trigger, so a runt either passes as a whole power-down or not at all. rst_b is held low while vdd_s rises and released about 1 µs later by a pull-up from vdd_s into a MIM, and the four level shifters are referred to vdd_s, so every sequencer and shifter output falls with it. In power-down clk reaches only the gates of unpowered cells.

The macro's power-down current at the fast corner (`signoff sim signoff/lerlogfilter.toml pdown`, schematic, 70 °C) is 4.22 nA with clk running, of which 0.55 nA is drawn from vdd_d, and 3.68 nA with vdd_d at 0 V. The specification allows 100 nA, so the idd_pd row is met. The same supply switch releases rst_b with vdd_s at more than 99.7% of vdd_d at every corner (seqblock bench, schematic).
