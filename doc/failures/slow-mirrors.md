# Large mirrors added second harmonic at 1 kHz

## Symptom

With 4/40 um PMOS mirrors at the input, at the output and on the I4 copy, the THD at 80% modulation and 1 kHz was about 1.0% (-40 dBc) at the typical corner with ideal bias currents. At 250 Hz the core alone gave 0.06%.

## Cause

Each mirror has about 1 pF on its gate node and a transconductance that follows the signal current. Its pole falls to about 25 kHz at the trough of the tone, and that current-dependent delay shows up as second harmonic.

## Fix

The mirrors are 2/20 um. The THD of the same chain fell to about 0.6% (-44 dBc). The smaller gate area raises their flicker noise, which the noise bench accounts for.

The figures in this note come from schematic simulations at the typical corner, run from scratch decks that fed the blocks with bias currents from bench sources. Those decks are not kept; benches/blocks/core.sp is their successor for the input, core and output.
