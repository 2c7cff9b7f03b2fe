# First drawn array failing DRC

## What was seen

The first GDS from layout/array.py matched cells/array.spice in LVS but failed both DRC decks. The kit's KLayout deck reported off-grid vertices on every layer, 256 diffusion spacing errors (difftap.3) and 512 poly spacing errors (poly.2). Magic's full rules added 512 errors of poly contact spacing to P-diffusion (licon.9 with psdm.5a) and 512 of diffusion overlap of a contact (licon.5a).

## Cause

- The gap between the pull-ups was 1.255 um, so the cell's middle and every mirrored coordinate fell on a 0.5 nm step instead of the 5 nm grid.
- The pull-up diffusions stopped 70 nm short of the top edge, so the mirrored row above put its own pull-ups 0.14 um away.
- The contact pads of the Q and QB gate lines were 0.47 um apart in height, which left their corners 0.20 um apart.
- The Q gate contact sat 0.195 um from the left pull-up, which KLayout accepts but Magic does not, since it adds the P-implant's spacing to a poly contact and asks for 0.235 um.
- The RBL contact was centred under its metal track, 35 nm inside the read diffusion's edge.

## Fix

The gap is rounded up to a multiple of 10 nm. The pull-up diffusions run to the top edge and merge with the mirrored row's, as both ends are VDD. The storage contact sits 0.49 um below the gate line, the Q gate contact keeps 0.24 um to the pull-up, and the RBL track moves so that its contact keeps 40 nm of diffusion around it. The cell grew from 12.36 um2 to 12.58 um2.

## Run

`signoff run signoff/array.toml --only drc,lvs` after `make layout`, which then gave zero errors from both decks and an LVS match.
