# Weak write flips good cells of the drawn array at 1.95 V and -20 C

## What was seen

The weak-write screen was judged only in the weakwrite bench, with one good cell per mismatch sample in a schematic column with estimated loads, and only at the five corners. On the whole macro with the extracted array, at ss and tt with 1.95 V and -20 C and WWC 6, good cells flipped. The weakwrite_array bench makes weak writes of zeros into every other word of an array that holds ones, with mismatch on every device, and judges all 128 cells of those words in each of its two samples.

| corner at 1.95 V, -20 C | level at WWC 6 (mV) | good cells that flipped |
|---|---|---|
| ss | 588.0 to 588.2 | 2 and 5 of 128 |
| tt | 588.5 to 588.6 | 0 and 1 of 128 |

Each flipped cell held its 1 until its own wordline opened, and fell through VDD/2 11.5 to 11.8 ns after that cycle's rising clock edge, early in its write pulse. Every cell dips as the wordline opens, and the lowest Q of the cells that held was 1202 and 1206 mV in the two samples at ss, and 1227 and 1161 mV at tt. A flipped cell instead slid on through VDD/2. The first cut of the bench wrote all 16 words and lost one whole word in each sample at power-up, before any clock, because the write-enable flip-flop came up high and the settling write pulse chain wrote the word that the address flip-flops held. The bench now starts that flip-flop cleared.

## Cause

A good cell is decided while its storage node shares charge with a write bitline held at the weak level. The drawn bitline's wire holds the bitline down for longer before the cell's pull-up lifts it, so mismatch-weak cells of a 256-cell array reach the edge at the top of the supply in the cold, where the edge is highest for tt and ss. The run that first showed the fault found no flip with the schematic array, which has no wire load, and 24 of 256 with 9.5 fF added to each write bitline. We did not rerun those two cases. The string's level also rises less than in proportion to VDD, since WLEV rises with the supply and lowers the resistance of the leg's level-setting nfet. At code 6 it is 0.326 VDD at 1.5 V and 0.302 VDD at 1.95 V, both at ss and -20 C.

## Attempts

- A lower code on the old leg. On copies of the design with WWC 3 and WWC 0 at ss, the levels at 1.95 V and -20 C were 612 and 659 mV, and no cell of 2 times 256 flipped at either code, with every Q above 1169 and 1433 mV. The code alone cannot mend ss, though, because at codes 0 to 3 even a pull-up with 500 kohm in its drain holds at ss with 85 C, so those codes screen nothing there and the code rule refuses them.
- A pfet in the leg's upper arm. The test-mode pfet went from 0.15 to 0.3 um long and the upper resistor from 55 to 48 um. The pfet's resistance falls as the supply rises, so at code 6 the level rises by about 31 mV at 1.95 V and -20 C, by 7 mV at ss with 1.5 V and 85 C, and falls by 12 mV at ss with 1.5 V and -20 C, from DC runs of one leg on its string. No cell flipped in either sample at ss or tt, with every Q at or above 1309.8 mV at ss and 1318.2 mV at tt.

## Fix

The second attempt is taken. The leg's level now rises with the supply about as the good cells' edge does. At sf with 1.5 V and -20 C the same pfet is at its weakest, and code 6's level there falls by about 42 mV. Even so, in the staircase with 30 samples 15 good samples flip at code 6 there, against 22 on the earlier leg, and at 1.95 V one against 22. That miss stays open (failure note "String level moves against the good cells' edge"). The project row weak_write_array holds the drawn-array screen to no flipped cell at tt and ss with 1.95 V and -20 C.

## Run

`signoff sim signoff/keirow.toml weakwrite_array --corner ss,tt --at vdd=1.95 --at temp=-20 --samples 2` with the extracted array, on the design before the change and on the changed leg. The WWC 3 and WWC 0 runs were made at ss alone on copies of the design before the change, with the bench's first cut of all 16 words and the flip-flop already cleared, so each judged 2 times 256 cells. The first cut without the clearing was run once at ss on the design before the change. The sf figures come from `signoff sim crossings/keirow_crossings.toml wwc_hold --corner sf_cold,sf_cold_1v95 --samples 30` on the schematic of the changed leg. The DC levels come from an operating point of one leg on its string at each process, supply and temperature end, run outside the repository.
