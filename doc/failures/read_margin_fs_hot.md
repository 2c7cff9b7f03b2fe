# Read margin short at fs and 85 C

## What was seen

With the slow read stack, `make crossings` gave a nominal read margin of 57.7 mV at fs, 1.95 V and 85 C, the lowest of the six crossings. A 30-sample run of the sense bench there gave 14.1 mV as mean less 3 sigma, against the read_margin limit of 30 mV. The sign-off corner fs is at -20 C, where the SAEC search chose code 0 with 126.2 mV.

## Cause

The replica did not track the cell over temperature, and the SAEC search looked at each corner's own temperature only.

With all 32 replica stacks on, the replica bitline crossed the detector 40 to 90 ps after the far wordline, so sense enable was timed by the gates of the detector, the SAEC chain and the SE driver. The real bitline's current halves from -20 C to 85 C, but those gates slow by only about a tenth. At fs the far wordline to SE time grew from 0.248 to 0.277 ns, while the differential at SE fell from 126 to 57 mV.

Searching every code at both ends of the range showed that no code then served ss or fs at 85 C. At ss even code 7 reached only 115.5 mV at 85 C, and at fs 112.9 mV, against the 120 mV target.

## Fix

Only the first 20 of the 32 replica stacks now have their storage gate tied high. The other 12 are off like unselected cells, so the replica wordline keeps a real row's 32 read gates. The replica bitline now takes about 0.2 ns to cross, and that part of the delay scales with the cell current. We tried 8, 12, 16 and 32 stacks on the sense bench at both temperature ends of each corner, at codes 0 and 7, and took 20 as the count at which code 0 still misses the target at the slowest corners.

The SAEC search (`make trim-saec`, or the first part of `make trim`) now takes each code at the corner's own temperature and at -20 C and 85 C, and keeps the worst. It picks code 0 at tt, ff and sf and code 2 at ss and fs, and 85 C limits every corner. A 30-sample sense run at the fs, 1.95 V, 85 C crossing now gives 78.6 mV against 30 mV.

## Run

`make crossings` before the fix. The stack count by a probe of the sense bench at codes 0 and 7, outside the repository. After the fix, `make trim-saec`, then `signoff sim crossings/keirow_crossings.toml sense --corner fs_hot --samples 30 -j 7`, all on the schematic.
