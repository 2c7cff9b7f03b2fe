# Reach stops moving above code 4 at fs

## What was seen

The trim search at fs found the reach at codes 4 to 7 all at 25.5 kohm. Across its three staircase runs, every weak cell of 25.4 kohm or less held at every code, while a cell of 25.6 kohm flipped from code 4 and one of 39.1 kohm also flipped from code 4. The cells of 24.4 to 25.4 kohm were all in the last run, where none of them flipped and their Q fell no lower than about 1.15 V. An earlier nominal staircase at fs, with a different set of resistors on the row, had cells of 27.4 to 36.4 kohm flipping from code 5 and 36.4 kohm holding at code 4.

A second trim search at ff, with three runs, stopped with an error because a cell of 16.7 kohm held at code 2 while one of 12.6 kohm in another run flipped. The ff reach in the trim table is therefore still from the first search, with two runs, where codes 0 to 2 and codes 6 and 7 share a bracket.

## Cause

The search itself. Its weak cells sat on the row's other columns, whose bitlines carry one cell and 10 fF, while the bench columns and the macro's columns carry 16 cells. At fs the flip is decided in the first few hundred picoseconds of the pulse, while the bitline is still near its level, so it depends on the bitline's charge and not only on the pull-up current times the access and leg resistance. A 30 kohm cell in the bench column flips from code 3, but from code 7 once the column's other 15 cells are removed. On the light row columns the flips also moved with the neighbours. A 30 kohm cell flipped from code 6 beside 13 cells of 16.7 kohm or 13 of 30 kohm, and held at every code in the graded row, where up to eight neighbours flipped. The shared WLEV is lifted by 15 to 23 mV during the pulse when 15 good cells lift their bitlines, which moves the flip by about one code (code 4 instead of 3 at 30 kohm with the row's data held low).

## Fix

The search now runs one weak cell at a time in the bench column of the open-pull-up cell, with the row's other 15 cells good, taking the same data on the shared string, and bisects every code's bracket to 3% over runs made two at a time. The reach then falls at every code at fs (50.6 to 16.6 kohm), ff (12.4 to 4.8 kohm), tt and ss. The search at sf did not close within its 48 runs.

## Run

The runs were `signoff sim signoff/keirow.toml trim --corner ff,ss,sf,tt,fs --samples 0 -j 1`, and single staircases of the weakwrite bench at fs outside signoff, all on the schematic.
