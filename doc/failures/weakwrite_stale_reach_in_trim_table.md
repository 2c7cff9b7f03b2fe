# Trim table kept the reach of an earlier search

## What was seen

After `make trim` on the slower read stack, the ss row of trim/codes.csv gave a reach of 450.1 kohm at code 2 and 330.9 kohm at code 3, above the 428.7 kohm of code 4. The trim run itself printed no reach for codes 0 to 3, because a cell with 500 kohm in its pull-up's drain held there.

## Cause

The trim bench wrote only the reaches that it found, and the table's writer keeps every column that it is not given. The two figures were those of the previous search at ss, where codes 2 and 3 still had a reach.

## Fix

The trim bench now clears the reach of every code that has none. The code rule was not affected, because it chose code 6 at ss from the reaches of codes 4 to 7 either way. The ss row was written again by a fresh trim run at ss, and its code chosen again from the same 30 staircase samples.

## Run

`signoff sim signoff/keirow.toml trim --corner ss --samples 0`, then `python3 scripts/hold_codes.py --store` on the ss samples of `make trim`, on the schematic.
