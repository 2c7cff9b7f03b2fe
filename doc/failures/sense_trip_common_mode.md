# Trip search at the midpoint of a full bitline swing

## What was seen

The first sense bench searched the amplifier's trip with the bitlines centred halfway between their two levels at sense enable. At ss the nominal search failed with 4 of 7 steps unresolved.

## Cause

The bitlines swing nearly fully before sense enable, so the midpoint sits near VDD/2. There the nfet input pair has almost no overdrive at ss and the amplifier barely moves. No read ever presents a small differential at that level, since a weak read leaves both bitlines close to VDD.

## Fix

The trip is searched with the pair centred 30 mV below VDD, where a read with the design target differential of 60 mV leaves it.

## Run

The nominal SAEC search of the sense bench at ss, run outside signoff.
