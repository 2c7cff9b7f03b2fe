# Access time moved with the maximum time step

## What was seen

On the schematic at tt, the access bench gave 1.410 ns with its 50 ps maximum step and 1.352 ns with 20 ps, a change of 4%. The pattern bench's VDD current rang by about 60 uA peak to peak in the quiet end of every low phase, even at a 50 ps step.

## Cause

With a 50 ps step ngspice takes only a few points across the sense amplifier's regeneration and the DOUT edge, so the latch decision lands on a coarse grid. The ringing of the supply current is trapezoidal integration on the wire capacitors that sit next to stiff nodes, and it averages out.

## Fix

The access bench runs at a 20 ps maximum step, where the figure lies within 1% of a 5 ps run (1.352 against 1.363 ns). The pattern bench keeps its 0.2 ns step, because its mean current moved by 0.1% from 0.2 ns to 0.05 ns (270.6 against 270.4 uA). Gear integration removes the ringing and moves the mean by 0.6%, but costs more time, so it is left out. `make step-convergence` records the final design's figures in doc/records/step_convergence.txt.

A 10 ps maximum step below the deck's 20 ps print step stopped both methods with "timestep too small" at the falling clock edge, so the convergence runs set the print step no larger than the maximum step.

## Run

`signoff sim` at tt on the schematic with the access and pattern decks at each step, outside the project's benches, before the read path was shortened.
