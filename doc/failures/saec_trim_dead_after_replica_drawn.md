# SAEC code 0 met the target again once the replica was drawn

## What was seen

After the replica row and column were drawn and the sense bench took both wordlines and the read column from the extraction, `make trim-saec` chose code 0 at all five corners. The margins at code 0, at each corner's worse temperature end, were 152.4 mV at tt, 145.0 at ss, 154.9 at ff, 169.6 at sf and 139.7 at fs, against the search's 120 mV target. The earlier repair of the trim (see "SAEC code 0 met the search target at every corner") asked for code 0 to fall short at one corner or more, so the trim could again only slow a read.

## Cause

The replica wordline now carries a real row's read gates and wire and then the replica column's strap and gates, 1.75 times a row's load. Its driver was scaled by the same ratio, so the replica wordline crossed with the far wordline rather than ahead of it. The schematic replica had led the far wordline by 19 to 43 ps in the whole-macro probes, and that lead had been part of what made code 0 early enough. The drawn replica bitline, with a real bitline's load, does not make it up.

## Fix

We made the fixed part of the replica path shorter and let the trim take it back.

- The replica's wordline driver is 2.25 times a read row's, not 1.75. The replica wordline then leads the far wordline in the sense bench by 31 ps at tt and 59 ps at ss, about a sixth of the far wordline's delay at both.
- The detector's pfet went from 3.36 to 5.04 um, which took about 8 mV off code 0's margin at every corner. At 6.72 um it took only 3 mV more.

The search now chooses code 1 at tt, 2 at ss and fs, and 0 at ff and sf, and code 0 falls short at tt, ss and fs.

| detector pfet, driver scale | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| 3.36 um, 1.75 | 0 (152.4) | 0 (145.0) | 0 (154.9) | 0 (169.6) | 0 (139.7) |
| 5.04 um, 1.75 | 0 (143.6) | 0 (137.6) | 0 (141.5) | 0 (160.4) | 0 (131.9) |
| 6.72 um, 1.75 | 0 (140.4) | 0 (133.3) | 0 (139.6) | 0 (154.6) | 0 (129.8) |
| 5.04 um, 2.25 | 1 (126.9) | 2 (124.5) | 0 (120.3) | 0 (134.6) | 2 (123.1) |

Each cell gives the chosen code and its margin in mV at the worse temperature end.

## Run

`signoff sim signoff/keirow.toml trim_saec --corner tt,ss,ff,sf,fs --samples 0` on the extracted array for each row of the table, then `make trim-saec` for the last one.
