# Weak cells on one row move each other's flip

## What was seen

The first reach search put 14 weak-pull-up cells with graded drain resistors on the bench row, all legs on the one shared WLEV, and read each cell's flip code from one staircase of weak writes. At fs the result was not monotone. A cell with 27.4 kohm flipped from code 5 while cells of 29.5 to 36.4 kohm held until code 6, and 36.4 kohm flipped from code 4. With all 14 cells at 33 kohm, every one flipped from code 5.

## Cause

Each leg's level-setting nfet has its gate on WLEV. When several bitlines fall together as their cells flip, the legs' gate-drain capacitance pulls on WLEV, whose source resistance is a few kohm, so the level seen by every other column moves for the rest of the pulse. The flip of a marginal cell then depends on how many of its neighbours flip with it.

## Fix

In the reach search each weak cell's write driver gets a tap string of its own, so the cells no longer share a level and the flip codes become monotone in the resistor (the same fs staircase then read 27 to 36 kohm from code 5, 42 kohm from code 4, down to 77 kohm from code 0). The macro keeps one shared string. A word with several marginal cells can therefore see its level move by about one code during the pulse, which the code rule's step to spare covers for the good cells.

The runs were the nominal staircase of the weakwrite bench at fs on the schematic, outside signoff.
