# Reach stops moving above code 4 at fs

## What was seen

The trim search at fs found the reach at codes 4 to 7 all at 25.5 kohm. Across its three staircase runs, every weak cell of 25.4 kohm or less held at every code, while a cell of 25.6 kohm flipped from code 4 and one of 39.1 kohm also flipped from code 4. The cells of 24.4 to 25.4 kohm were all in the last run, where none of them flipped and their Q fell no lower than about 1.15 V. An earlier nominal staircase at fs, with a different set of resistors on the row, had cells of 27.4 to 36.4 kohm flipping from code 5 and 36.4 kohm holding at code 4.

A second trim search at ff, with three runs, stopped with an error because a cell of 16.7 kohm held at code 2 while one of 12.6 kohm in another run flipped. The ff reach in the trim table is therefore still from the first search, with two runs, where codes 0 to 2 and codes 6 and 7 share a bracket.

## Cause

Not established. Tt, ss and sf give graded, monotone flip codes in the same search. At fs the two runs disagree by about one code for cells of the same resistance, so the flip of a marginal cell still seems to depend on how many other cells of the row flip in the same pulse, even with a tap string for each cell. The shared write wordline and the far bitline, which lifts QB to the access device's share of VDD at fs, are the suspects.

## Fix

None yet. The reach at fs above code 4 and at ff is recorded as found, and the search should take one weak cell per run to settle it. The runs were `signoff sim signoff/keirow.toml trim --corner fs --samples 0`, the same at ff, and a nominal staircase of the weakwrite bench at fs outside signoff, both on the schematic.
