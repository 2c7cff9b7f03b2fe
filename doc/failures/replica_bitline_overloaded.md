# Drawn replica bitline with three times its wire

## What was seen

The first drawing of the replica row joined the read bitlines of all 16 replica cells on the replica row's own write-wordline rail. The extraction gave the replica bitline 69.3 fF of wire, where a real read bitline has 10.5 fF and the schematic replica had 10 fF. Of that, 28.0 fF went to VSS, 18.9 fF to VDD and 9.0 fF to the replica wordline, whose rail ran beside it. That coupling lifts the replica bitline as the replica wordline rises, just when it should start to fall.

Moving the replica bitline off that rail then took 3.9 fF from the replica wordline, which fell to 23.2 fF against a real row's 27.1 fF.

## Cause

The read tracks of the replica cells ran on through the dummy row and the top tap row, 32 stubs of about 5 um. The rail spanned all 16 columns, though only the 10 far columns discharge it, and it sat one track from the replica wordline. In a real row, the write wordline's rail is the read wordline's nearest neighbour and part of its load.

## Fix

- The replica bitline runs on the dummy row's write-wordline rail, over the 10 discharging columns only, at the least metal 2 width between its vias. The dummy row's read wordline and the VGND rail lie between it and the replica wordline.
- The replica cells draw no read track. The dummy cells carry the shared read contact, with a track down to that rail above a discharging cell and a short stub elsewhere, and the top tap row draws no read tracks.
- The replica row keeps its write-wordline rail, tied to VSS, so the replica wordline sees a real row's neighbours.
- The dummy cells tie their storage gates low, so that no stack's middle node hangs on the replica bitline.

The replica bitline now has 23.8 fF of wire with about 0.1 fF to the replica wordline, and the replica wordline 26.5 fF against 27.1 fF on a real row. The replica bitline still carries about 2.3 times a real bitline's wire, since its 20 stacks lie along 10 columns of the row. In the sense bench at tt it crosses half VDD 0.226 ns after the replica wordline, against 0.189 ns on the schematic replica.

## Run

`signoff extract signoff/array.toml array` after `make netlists layout`, with each net's total capacitance read from the extraction, and the sense bench at tt on that extraction.
