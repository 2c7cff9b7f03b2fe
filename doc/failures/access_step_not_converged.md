# Access time moved with the maximum time step

## What was seen

On the schematic at tt, before the read path was shortened, the access bench gave 1.410 ns with its 50 ps maximum step and 1.352 ns with 20 ps, a change of 4%. The pattern bench's VDD current rang by about 60 uA peak to peak in the quiet end of every low phase, at a 0.2 ns step and still at 0.05 ns.

## Cause

The access figure depends on where the sense amplifier's regeneration and the DOUT edge fall on the time grid, and 50 ps leaves only a few points across them. The ringing comes from trapezoidal integration, since a run with Gear integration at 0.2 ns showed 0.6 uA peak to peak in the same window. It averages out, and the mean current at 0.2 ns was within 0.1% of the 0.05 ns run.

## Fix

The access bench runs at a 20 ps maximum step. The pattern bench first kept 0.2 ns and trapezoidal integration, which is cheaper than Gear. To bring CI down it now runs at 0.4 ns with ngspice's bypass. On the present design with the extracted array, the last `make step-convergence` gave these figures at tt (doc/records/step_convergence.txt).

| bench | step | figure | change against the finest step |
|---|---|---|---|
| access | 50 ps | 1.257 ns | 2.14% |
| access | 20 ps | 1.237 ns | 0.51% |
| access | 5 ps | 1.231 ns | |
| pattern | 0.4 ns with bypass | 255.08 uA | 0.69% |
| pattern | 0.2 ns | 251.55 uA | -0.70% |
| pattern | 0.1 ns | 253.19 uA | -0.05% |
| pattern | 0.05 ns | 253.33 uA | |

One run of the old access deck at a 10 ps step stopped with "timestep too small" at a falling clock edge, with trapezoidal and with Gear integration. The convergence bench leaves that step out, and we have not found the cause.

## Run

The first figures came from the access and pattern decks at tt on the schematic, run through a scratch configuration outside the project. The figures of the table come from the last `make step-convergence`.
