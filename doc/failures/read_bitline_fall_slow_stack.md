# Read bitline fall too slow with the long read device

## What was seen

`signoff run signoff/array.toml` on the redrawn array failed its row read_bitline_fall at every corner. RBL0 took 0.956 ns at tt, 0.839 ns at ff and 0.796 ns at fs from half swing of RWL0 to half VDD, against at most 0.6 ns. At ss and sf it did not reach half VDD before the bench's transient ends, 1.35 ns after the wordline edge, so the measure gave no value. A copy of the bench with the transient run to 9 ns, outside the project, found 1.440 ns at ss and 1.335 ns at sf.

## Cause

The storage-gated read device is now 2 um long, so that a stack draws about 26 uA at tt and the SAEC trim sets the swing at sense enable. The row's limit was set for the previous read stack, 0.84 um wide and 0.15 um long, which was about ten times stronger. The drawing adds to it too. The extracted read bitline carries 10.8 fF against 7.5 fF before, mostly because the column is 34.24 um tall against 26.24 um, and partly because of the VSS track that now shields it from the write bitline.

## Fix

None, since the slower fall is what the read path now asks for. The row's limit and figure are kept, and the row stays unmet in signoff/pending with its figures. Meeting it would take back the read current that made the SAEC trim live.

The bench now runs 5 ns past the wordline edge instead of 1.35 ns, so that it measures the fall at ss and sf as well.

## Run

`signoff run signoff/array.toml` after `make layout`, on the extracted array at all five corners, first with the bench's old stop time and then with the new one, which gave 1.440 ns at ss, 1.335 ns at sf and the same figures as above at the other three corners.
