# Substrate taps removed from the array's outer edges

## What was seen

Taking the two outermost substrate taps out of the tap rows, to make room for the dummy bitlines' vias, left Magic reporting 62 latch-up errors (LU.2, N-diffusion more than 15 um from a P-tap) in the outer columns. A first fix then also dropped the well tap and the bitline ends of column 0, and LVS found RBL0, RBLB0, WBL0, WBLB0 and VDD short of their devices.

## Cause

The taps sit only in the rows above and below the array, so the outer columns depend on the edge taps to stay within 15 um. The second failure was a loop that skipped the whole column instead of only the tap's metal.

## Fix

Every column edge, the two outer ones included, has its substrate tap again. The outer two reach VSS through the substrate alone and carry no metal, so the dummy bitlines' vias keep their spacing. Only the metal of the tap is skipped on the outer edges.

## Run

`signoff run signoff/array.toml --only drc,lvs` after `make layout`, clean on both decks and matched.
