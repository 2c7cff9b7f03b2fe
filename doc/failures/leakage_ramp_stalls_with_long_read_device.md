# Leakage run stalled after the supply ramp

## What was seen

In the CI run of commit 71c8b25 the leakage bench at ff, 85 C and VGND at 100 mV printed its operating point within a minute, then made no progress, and was stopped by signoff at its 30-minute limit. Before the read stacks were slowed, the same bench took 0.24 CPU-minutes.

## Cause

The transient stalled in the supply ramp. Run under the same ngspice start-up file as signoff uses (SPICE_USERINIT_DIR), copies of the deck told the cases apart within four minutes each.

| Change to the deck | Result |
| --- | --- |
| none | stopped at 240 s |
| no .ic lines | stopped at 240 s |
| gmin 1e-15 and reltol 1e-3 | stopped at 240 s |
| supplies at full voltage from the start | 19.8 s |
| storage-gated devices at 0.15 um length | 20.0 s |
| the old cell, 0.84 um read devices | 19.4 s |

So the 1 ns ramp from 0 V with the 2 um storage-gated devices at ff and 85 C is what stalls, and the array itself solves readily. We did not find out which node holds the time step down. Our first attempts, in the previous note, ran ngspice without signoff's start-up file. Without its `ngbehavior=hsa` the kit's models take about 150 s to load for the array, which hid the real behaviour.

## Fix

The supplies now start at full voltage, so the operating point under the .ic lines is the standby state, middle nodes of the read stacks included. The 4 us transient and the settling check stay. `signoff sim signoff/keirow.toml leakage --corner ff --at vgnd=0.1` gives array_ua = 0.9357 on the schematic in 19 s, against 0.9396 with the old cell and the ramp.
