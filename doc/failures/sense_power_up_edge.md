# Trip runs started before the replica had recovered from power-up

## What was seen

To save time the first trip runs put the clock edge 0.2 ns after the supply ramp. At ss every trip step left the amplifier unresolved, and SE was still high from power-up at the clock edge.

## Cause

During the ramp the replica bitline follows VDD only once its precharge pfet turns on, so at ss it is still charging at the end of the ramp. The detector, the SAEC chain and the skewed sense-enable driver then hold SE high until about 1.7 ns. The amplifier fired during power-up, before the bench had set the bitlines.

## Fix

Reads and trip steps share one clock edge at 2 ns, after the write phase and after SE has fallen at every corner.

## Run

The nominal SAEC search of the sense bench at ss, run outside signoff.
