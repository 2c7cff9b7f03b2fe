# Open-pull-up cell holds no 1 at fs and 1.5 V

## What was seen

The nominal staircase of the weakwrite bench stopped at fs with 1.5 V, at -20 C and at 85 C, with "the open-pull-up cell lost its data before the weak write". The normal write of a 1 lifted the open cell's Q only to 0.694 V at -20 C and 0.739 V at 85 C while its wordline was high, and Q fell to VSS as the wordline closed, long before TE rose.

## Cause

Without its pull-up, Q is charged only through the access nfet, which stops near VDD less its threshold with body effect. At fs with 1.5 V that is below the trip of the cell's other inverter (773 mV at -20 C and 795 mV at 85 C), so the cell falls back to 0 by itself. The open-pull-up cell is then caught by a normal write and read, and the weak write has nothing to screen.

## Fix

The open-pull-up cell is caught there by the march's normal write and read, so the staircase no longer stops. Where the open cell lost its 1 before the weak write, it prints open_lost = 1 and leaves out the open cell's first flipping code, and scripts/hold_codes.py counts that sample as caught at every code while it still judges the good cell's hold code. The weakwrite bench of the sign-off run still refuses such a run, since there the open cell must flip in the weak write itself.

## Run

`signoff sim crossings/keirow_crossings.toml wwc_hold --corner fs_1v5,fs_hot_1v5 --samples 0`, schematic, with the waveforms of the run folder.
