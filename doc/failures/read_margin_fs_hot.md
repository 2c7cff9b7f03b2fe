# Read margin short at fs and 85 C

## What was seen

With the slow read stack, `make crossings` gave a nominal read margin of 57.7 mV at fs, 1.95 V and 85 C, the lowest of the six crossings. A 30-sample run of the sense bench there gave 14.1 mV as mean less 3 sigma, against the read_margin limit of 30 mV. The sign-off corner fs is at -20 C, where the SAEC search chose code 0 with 126.2 mV.

## Cause

Not fully established. The trim is searched at each corner's own temperature only. From -20 C to 85 C at fs, the far wordline comes 12 ps later and the replica bitline crosses 42 ps later, so that sense enable follows the far wordline by 0.277 ns instead of 0.248 ns. In that time the real bitlines develop 57 mV instead of 126 mV, so they slow by about two and a half times while the replica slows by only about a fifth. We take it that the replica's 32 stacks, which pull its light bitline through a wide swing, do not follow the temperature of the real stack's first 100 mV, where the lift by the long device's channel charge still has to be undone. A step adds about 10 mV, so fs at 85 C needs about two codes more than fs at -20 C.

## Fix

Not fixed. The SAEC search should take each code at the worse of the two temperature ends of a corner, since a part is trimmed once and then runs across the whole range. The case is listed in signoff/pending.

## Run

`make crossings` (doc/records/crossings.txt), then `signoff sim crossings/keirow_crossings.toml sense --corner fs_hot --samples 30 -j 6`, on the schematic.
