# Leakage bench read the charging of the read stacks

## What was seen

A 12 ns transient after a 1 ns supply ramp gave array_ua = 1.85 at ff with VGND at 100 mV, close to the 2 uA limit. Most of it came from the read-bitline supply, and that current was still falling at the end of the run.

## Cause

In every cell one read stack has its storage device on and its read-wordline device off, so the middle node between them floats. It starts from 0 V in the ramped operating point and charges from the precharged bitline through subthreshold current, which falls roughly as 1/t. In 12 ns this charging current is still about 1 uA for the 256 cells, so the bench measured a transient and not the standby state.

## Fix

The transient now runs for 4 us, and the current is the mean over its last microsecond. The bench fails when that mean differs from the mean of the microsecond before by more than 1%. The figure at ff is 0.94 uA, of which 0.007 uA comes from the read bitlines.

## Run

`signoff sim signoff/keirow.toml leakage --corner ff`.
