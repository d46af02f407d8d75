# Whole-channel runs stop at the end of the precharge at the slow corner

## Symptom

Every whole-channel transient at the slow corner stops with "timestep too small" at 61.1 us, when pre falls at the end of the precharge phase. The device named is Qdet of lf_bias (schematic, `signoff sim signoff/lerlogfilter.toml tones` and `dcgain` at slow, and the tones mismatch samples at slow). The same decks run through at the typical and fast corners.

## Cause

Not found yet. The stop came with the reworked lf_pre, whose output switch opens and whose tails turn off through a local delay at that edge. Before that rework the wake bench ran through at slow (192 us settling).

## Fix

None yet. The whole-channel rows at the slow corner stand in signoff/pending as not measured.
