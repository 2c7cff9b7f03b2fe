# Leakage run hangs with the long read device

## What was seen

In the CI run of commit 71c8b25 the leakage bench at ff, 85 C and VGND at 100 mV printed its operating point within a minute, then made no progress, and was stopped by signoff at its 30-minute limit. Before the read stacks were slowed, the same bench took 0.24 CPU-minutes. Copies of its deck cut to 10 ps, 3 ns and 200 ns of transient did not finish within 60 to 120 seconds either. Neither trapezoidal integration, nor leaving out KLU, nor looser tolerances, nor leaving out the .ic lines changed that.

## Cause

Not found. The only change to the deck is the array netlist, whose storage-gated read devices are now 0.42/2 um.

## Fix

Not fixed. The standby_leakage row has no figure until the bench runs again.

## Run

The CI run of 71c8b25, and plain ngspice runs of copies of its leakage deck, each stopped by a time-out.
