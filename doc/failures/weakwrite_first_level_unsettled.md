# First weak write runs above its level

## What was seen

A weak write that follows normal writes starts with its low-going bitline at VDD, and at 1.5 V that bitline has not reached the code's level when the write wordline opens.

| corner | first weak write at code 6 (mV) | code 6 in the staircase (mV) |
|---|---|---|
| tt, 1.5 V, -20 C | 493.7 | 488.6 |
| sf, 1.5 V, -20 C | 464.2 | 463.2 |
| ss, 1.5 V, -20 C | 540.6 | 486.9 |
| ff, 1.5 V, 85 C | 553.2 | 551.6 |

The staircase shows it at its own first code. With 30 samples at fs with 1.5 V, code 0 read 1044 to 1311 mV at -20 C and 927 to 1188 mV at 85 C, against 567 to 621 mV and 613 to 793 mV at code 1.

## Cause

The leg reaches the bitline through two nfets in series with VDD on their gates. They pass a level near 0.35 VDD, so with their sources there and body effect they are barely above threshold at 1.5 V, and the bitline falls through a saturated device of a few microamps. In the staircase the later codes start from the level before them and settle.

## Fix

None made. At ss the first weak write at the trimmed code runs at a level 54 mV weaker than its code, so the screen reaches less far than the trim table says. The weak_write row is still met at every corner, and a good cell only holds more easily at a higher level. A divider on each bitline joined by a low-threshold pass gate settled every code within the cycle at every corner of the range, but it came with the fixed-share level that raised the supply current (failure note "String level moves against the good cells' edge").

## Run

`signoff sim crossings/keirow_crossings.toml weakwrite --corner tt_cold_1v5,sf_cold,ss,ff_1v5 --samples 0` beside the same corners' `wwc_hold --samples 0`, and `wwc_hold --corner fs_1v5,fs_hot_1v5 --samples 30`, schematic.
