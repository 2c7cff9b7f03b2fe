# Write pulse chain without gate capacitors broke the weak-write bench at ss

## What was seen

The CI run of 78a3760 failed the rows weak_write, weak_write_pulse and write_margin at ss, because sample 23 of 30 gave no value: the weakwrite bench stopped with "the open-pull-up cell lost its data before the weak write". The same 30 samples at ss (`signoff sim signoff/keirow.toml weakwrite --corner ss --samples 30`) failed sample 23 on 78a3760 and on it with the write drivers of 2f7246b, and passed it with the write pulse chain of 2f7246b.

## Cause

To save supply current, the chain's slow stages had gone from 1 um channels with a 1 by 1 um gate capacitor on each side to 1.6 um channels with none. Its falling output stayed within 1% at ss, but its rising output, which resets the chain at the rising clock, came about 0.8 ns later at ss. That moves when the open-pull-up cell's normal write and the weak write see their bitlines, and sample 23's open cell no longer holds its 1 until the weak write. We did not look further into the mechanism in this session.

## Fix

The slow stages are back to 1 um channels with their gate capacitors, which gives back about 2 uA of the supply current saving. The ss run of 30 samples with that chain passed sample 23. The whole sign-off has not been rerun on the reverted chain.
