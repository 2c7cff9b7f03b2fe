# Model's differential a third over the block deck's

## What was seen

With three replica stacks SE comes about 0.6 ns after the far read wordline at tt, and the bitline differential at SE grew to about 550 mV. The model still read well over the block deck, 752.0 against 554.6 mV at tt and 787.0 against 596.1 mV at fs, where its access stayed within 7% of the transistors'. The model's replica time was short by 16% at tt, 0.367 against 0.435 ns.

We put zero-volt probes in both read bitlines of the selected cell in the block deck's read path. At tt the cell pushed 1.0 fC back onto its bitline while its wordline rose, which lifted that bitline about 50 mV over the other side of its pair some 70 ps after the wordline's half crossing. Its storage node dipped from 1.80 to 1.50 V as the stack node fell, and the cell drew 15.6 uA 150 ps after the half crossing and its full 23.8 uA only after 350 ps. By SE it had drawn 9.9 fC, where the model's ramp at P_I_STACK_UA gives 13.4 fC. The pair also took 17.9 fF for each volt of differential, where the slow 2 uA pull over the top 250 mV of the bitline had given 15.6 fF. A replica stack, on the same probe, pushed back 1.2 fC and lifted the replica bitline 165 mV over VDD.

## Cause

The model let each stack's current follow its wordline from the half crossing, so it had no charge for the stack to take back before the bitline starts to fall, and it took the bitline's capacitance from the top of its swing. The 2 um storage-gated device's channel forms as its stack node falls, from the bitline and from the storage node, so the stack starts late. The bitline's capacitance grows as it falls towards the floating stack nodes of the column's other cells whose storage gate is high, and the swing at SE is now about twice the 250 mV that the capacitance was taken over.

## Fix

The model gained two parameters, P_Q_RISE_FC for a replica stack and P_Q_ROW_RISE_FC for the selected cell. Each is the charge by which the stack falls short of the model's ramp by the trip or by SE, measured through the probes in the block deck's own read. The replica's N stacks must take off N times P_Q_RISE_FC on top of the replica bitline's charge to the trip, and the read's differential loses P_Q_ROW_RISE_FC over the bitline capacitance. Both capacitances now come from the charge that the stacks draw in that read over the fall that it causes (see "Replica capacitance taken past the stack nodes of the stacks that are on" for the replica's). The equations and the table of the model against the block deck at every corner are in the model's own document, and the project row model_differential holds the error to 15%.

## Run

`signoff sim signoff/keirow.toml model --corner tt --out build/model_base_tt` and `--corner fs --out build/model_base_fs` before the fix, then each corner with `--out build/model_CORNER` after it. The probed figures come from a copy of the tt block deck with the probes added, which the bench now holds.
