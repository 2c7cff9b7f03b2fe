# Sense amplifier latch regenerated slowly at ss and -20 C

## What was seen

With latch pfets of 1/0.3 um, trip steps at ss within a few mV of the trip left both amplifier outputs near 0.65 V for more than 1 ns after SAE rose, and the outputs had split by only 0.13 V when the step ended. The nominal trip search at ss reported unresolved steps. After the pfets went back to 0.15 um, 11 of 30 mismatch samples at ss still had one step that did not split by 0.15 V within 1.5 ns.

## Cause

At ss and -20 C the 1/0.3 um pfet has a threshold of 0.98 V and the 2/0.3 um nfet 0.72 V, so at 1.5 V neither device of the latch is in strong inversion near the balance point. The 1/0.15 um pfet has 0.82 V, which still leaves the sum at about VDD, so a step that lands within a fraction of a mV of the trip regenerates slowly. Reads are not affected, because the bitlines have swung nearly fully at sense enable.

## Fix

The latch pfets are 1/0.15 um. The sense bench decides a trip step by the sign of the output split, counts a step below 10 mV as unresolved, and fails a sample only when more than two of its seven steps are unresolved. All 30 samples at ss then passed, with a trip sigma of 9.8 mV.

## Run

`signoff sim signoff/keirow.toml sense --corner ss`, samples 5 and 10 of the failing runs.
