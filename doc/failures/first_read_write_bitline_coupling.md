# First read wrong at 85 C through write bitline coupling

## What was seen

`signoff sim signoff/keirow.toml access --corner tt -j 1` on the redrawn, extracted array read words 0000 0000 aaaa instead of 5555 5555 aaaa at 85 C, so the run gave no access time. At -20 C the same run read every word and gave 1.178 ns. With the array's schematic, `--schematic --at temp=85` read every word and gave 1.229 ns. A probed copy of the failing deck showed RBL0 dipping from 1.86 to 1.66 V and RBLB0 rising from 1.86 to 2.06 V as RWL6 rose, while row 6 stored a 1. At sense enable RBLB0 still stood at 1.98 V against 1.85 V on RBL0, and the bitlines crossed only about 0.1 ns later. The third read, of row 7, came out right.

## Cause

At the first clock edge WEN falls from its power-up state, and every write bitline pair moves within the read wordline's rise. WBL0 dropped to 0 V and returned, and WBLB0 rose from 0 to 1.8 V. In this drawing each read bitline ran 0.775 um from its write bitline with nothing between, and the extraction gave 2.03 fF between them, against 1.49 fF in the previous drawing. The 2 um storage-gated device draws about a tenth of the old read current, so the bitline could not undo the step before sense enable. Later reads see no such step in this bench, but in operation a write may move the write bitlines during any read.

## Fix

A VSS track now runs the full height of the cell between each write bitline and its read bitline, joining the VSS vias on the bottom edge. The coupling fell to 0.58 fF, and the read bitline's total rose from 10.1 to 10.8 fF.

## Run

`signoff sim signoff/keirow.toml access --corner tt -j 1 --out build/access_tt` on the extracted array, which then read every word at both temperatures and gave 1.179 ns at -20 C and 1.243 ns at 85 C. The probes were plain ngspice runs of a copy of the failing deck with the bitlines, WBL0, WBLB0, WEN, SE and PCHB saved.

## What remained

The shield left 0.58 fF, which still cost a read most of its differential whenever a write changed the data at the same edge. The note "Read margin lost to the write pair moving during the read" gives that case and the write window that now holds the pairs high through every read.
