# Reach search at sf ran out of runs

## What was seen

The trim search at sf stopped with "not resolved to 1.03 within 48 runs", while tt, ss, ff and fs closed. The search now logs each run's resistance and the codes at which it flipped. A rerun of the same search on the bitcell with the short read stacks stopped the same way at sf after 47 runs. Six codes had closed to 1.6%, while codes 3 and 5 stood at 3.3% and needed one more run each, which the bound no longer allowed. Every run in that record was monotone in the resistor at every code, so no two cells contradicted each other.

## Cause

The bound. The seven first points span 1 to 500 kohm in steps of 2.82, and a bracket of one such step needs six bisections to close to 3%. The search shares a bisection between codes only while their reaches lie in the same bracket. At sf on the short read stacks the reaches spread from 5.6 kohm at code 7 to 82.3 kohm at code 0, over four of the six first brackets, so few bisections were shared and the search needed 49 runs. The reaches of the other corners in the previous trim table lay in two first brackets, which by the same count needs 36 to 44 runs.

## Fix

REACH_RUNS now follows from the search's own arithmetic, the first points plus six bisections for each of the eight codes, which is 55 runs. No spread of reaches can need more, since at most 46 bisections fit eight codes in six first brackets. A unit test spreads the eight reaches over all six first brackets and needs 53 runs. On the slower read stack the sf reach lies in two first brackets and closed in 37 runs.

## Run

`signoff sim signoff/keirow.toml trim --corner sf --samples 0` on the schematic, once on a copy of the design from before the read stacks were slowed, given the logging search with the old bound, and once on the current design.
