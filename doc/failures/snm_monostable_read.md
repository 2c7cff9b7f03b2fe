# Snm bench stopped on the read-device fault

## What was seen

With the planned read-device fault (the RBLB stack's read-wordline device with its drain on Q), the snm bench exited with an error and printed no figure. Signoff counts a bench that stops as a crash and not as a caught fault, so the fault would not have been caught.

## Cause

With RWL high the faulty device holds Q below about 80 mV at tt whatever QB is, so the read butterfly crosses only once. The butterfly measurement refuses a curve pair that is not bistable, which is right for the hold butterfly and for garbled data.

## Fix

The bench now treats a monostable read butterfly as a read SNM of zero and prints read_ratio_pct = 0, with a note on stderr. A monostable hold butterfly still stops the bench, since the ratio has no meaning without a hold lobe. With the fault on a scratch copy of the bitcell the bench prints 0% at tt, ss, ff, sf and fs, while the hold SNM equals that of the clean cell.

## Run

The bench run by hand on the scratch bitcell, with the header and start-up file of `signoff sim signoff/keirow.toml snm --corner CORNER` for each corner.
