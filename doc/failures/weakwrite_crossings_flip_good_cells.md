# Weak write flips good cells at two crossings

## What was seen

`make crossings` ran the weakwrite bench on the nominal cells at six crossings, each with the weak-write code of its sign-off corner. At ss with 1.95 V and -20 C (WWC 6) and at sf with 1.5 V and -20 C (WWC 1) the good cell flipped, so each run counted one miss. The staircase with 30 samples at the same two crossings showed that no other code serves either. At ss with 1.95 V, 19 of 30 good samples flipped at some code, the weakest at code 1. At sf with -20 C, 17 of 30 flipped even at code 0. The trim search at sf with -20 C stopped because a cell with only 2 kohm in its pull-up's drain flipped at code 0.

## Cause

Not fully established. At both crossings the string's levels (451 to 587 mV at sf with -20 C) sit below the level at which a good cell still holds. We take this to mean that the good cells' edge moves with supply and temperature further than the string's levels do, since the diode at the bottom of the string follows only the nfet threshold.

## Fix

None yet. Both crossings are listed in signoff/pending. The next revision of the string needs a range that reaches above the good cells' edge at every supply and temperature, or a code trimmed at the conditions of the test together with that wider range.

## Run

`make crossings` (doc/records/crossings.txt), the commands of `make weakwrite-crossings` (doc/records/weakwrite_crossings.txt), and `signoff sim crossings/keirow_crossings.toml trim --corner ss_1v95,sf_cold --samples 0`, all on the schematic. The trim run was not recorded in doc/records, and its rows were not kept in trim/codes.csv.
