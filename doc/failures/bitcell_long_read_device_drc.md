# Bitcell with the long read device failing DRC

## What was seen

The first drawing with the 2 um storage-gated read devices laid along the row matched cells/array.spice in LVS, but failed both DRC decks. Both reported 112 poly spacing errors (poly.2) on the bottom edge of the cell. The kit's KLayout deck added 256 npc width errors (npc.1) and 224 npc spacing errors (npc.2), and Magic 128 errors of diffusion overlap of a contact in one direction (licon.5c). Once those were mended, moving the QB gate pad gave 512 poly spacing errors in KLayout and 256 in Magic, and 512 npc width errors in KLayout.

## Cause

- The cell now shares its bottom edge, with the VSS, VDD and tap contacts, with the mirrored row below. The QB gate pad sat on the middle of the gate line, 0.16 um from the same pad of that row.
- The npc around the two gate contacts stopped 30 nm above the bottom edge, and the npc of the read wordline contact stopped 0.175 um above it. The first join between the two was a narrow step that KLayout measures corner to corner.
- In the bottom and top rows of the array no diffusion of a row below continues past the VSS contact, which kept only 40 nm of the pull-down's diffusion on both axes.
- With the QB pad raised by 25 nm, its corner came within 0.197 um of the Q gate pad, and a second npc box left a 0.16 um wide neck.

## Fix

The QB pad sits one half poly space above the bottom edge and a whole poly space to the right of the Q pad, so that the two pads no longer face each other corner to corner. The storage contacts then sit where Q's poly clears the QB pad, 45 nm lower than in the first drawing. The npc of the gate contacts runs to the bottom edge and joins the mirrored row's, and a single box joins it to the read wordline contact's npc. The VSS contact keeps 60 nm of diffusion to the side of the pull-down.

## Run

`signoff run signoff/array.toml --only drc,lvs` after `make layout`, which then gave zero errors from both decks and an LVS match, with the cell at 6.14 by 2.14 um.
