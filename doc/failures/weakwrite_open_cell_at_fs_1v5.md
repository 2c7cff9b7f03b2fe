# Open-pull-up cell holds no 1 at fs and 1.5 V

## What was seen

The nominal staircase of the weakwrite bench stopped at fs with 1.5 V, at -20 C and at 85 C, with "the open-pull-up cell lost its data before the weak write". The normal write of a 1 lifted the open cell's Q only to 0.694 V at -20 C and 0.739 V at 85 C while its wordline was high, and Q fell to VSS as the wordline closed, long before TE rose.

## Cause

Without its pull-up, Q is charged only through the access nfet, which stops near VDD less its threshold with body effect. At fs with 1.5 V that is below the trip of the cell's other inverter (773 mV at -20 C and 795 mV at 85 C), so the cell falls back to 0 by itself. The open-pull-up cell is then caught by a normal write and read, and the weak write has nothing to screen.

## Fix

None made. The bench is right to refuse a run whose open cell never held its data, so these two crossings give no hold codes for the good cells either. Judging fs at 1.5 V needs the bench to report the good cells' hold code on its own when the open cell fails before the weak write, which is a change to what the bench counts and is left to the lead.

## Run

`signoff sim crossings/keirow_crossings.toml wwc_hold --corner fs_1v5,fs_hot_1v5 --samples 0`, schematic, with the waveforms of the run folder.
