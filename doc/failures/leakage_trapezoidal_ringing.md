# Leakage bench rang after the supply ramp

## What was seen

The first leakage deck with a 20 ns maximum step printed source currents that flipped sign on every time point, about 10 uA on VDD and 1.4 uA on the read-bitline supply, for the whole 20 us run. The window mean of 0.935 uA looked plausible only because the alternating samples nearly cancelled.

## Cause

The bitline wire capacitors sit directly on voltage sources. Trapezoidal integration leaves the current of such a capacitor alternating around its true value once the ramp ends, and the array's damping is too weak to stop it.

## Fix

The deck now uses Gear integration (`.options method=gear`). The currents settle smoothly to the same total within 0.3%, and the individual supply currents become meaningful.

## Run

`signoff sim signoff/keirow.toml leakage --corner ff`, with the table in currents.txt of the run folder.
