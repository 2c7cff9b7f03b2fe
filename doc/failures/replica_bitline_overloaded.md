# Drawn replica bitline with three times its wire

## What was seen

The first drawing of the replica row joined the read bitlines of all 16 replica cells on the replica row's own write-wordline rail. The extraction gave the replica bitline 69.3 fF of wire, where a real read bitline has 10.5 fF and the schematic replica had 10 fF. Of that, 28.0 fF went to VSS, 18.9 fF to VDD and 9.0 fF to the replica wordline, whose rail ran beside it. That coupling lifts the replica bitline as the replica wordline rises, just when it should start to fall.

Moving the replica bitline onto the dummy row's write-wordline rail, over the 10 discharging columns only, brought it to 23.8 fF with about 0.1 fF to the replica wordline. It still carried 40 drains and about 2.3 times a real bitline's wire, since its 20 stacks lay along the row. In the sense bench SE came 65 ps later than on the schematic replica at tt and 126 ps later at ss, and the margin at tt rose from 161.7 to 245.8 mV, which would leave the SAEC trim at code 0 at every corner.

## Cause

A bitline drawn along a row spans as many columns as it has stacks, while a real read bitline runs down one column past 16 cells. The design review's finding A2 asks for a replica bitline with a real bitline's load.

## Fix

We drew a replica column past the last column, at the far end of the replica wordline, from the same bitcell.

- Its RBL track is the replica bitline, drawn as a real column's read bitline and leaving through the tap row. It carries 16 drains and 9.5 fF of wire against 10.5 fF on a real read bitline.
- All 16 cells tie their RBL-side storage gate to VDD and discharge it. Their RBLB side is tied low on its own track.
- A metal 3 strap brings the replica wordline down the column from the replica row's far end. The rows' read and write wordlines end before the column, whose write wordlines are tied low in its edges.
- The column stands 0.8 um off the last column, since the last column's write-wordline contact on the shared edge leaves no room to cut the poly. Only the supply rails and the replica and dummy rows' rails cross the gap.
- The replica row keeps its 32 read gates on the replica wordline, with every stack tied off, and the dummy row spans the column as well.

Joining the column's RBLB side to the replica bitline, for 32 stacks on two tracks, moved SE only 12 ps earlier at tt with the replica's driver at a read row's sizes, so we kept one side as on a real bitline. The lag lay in the replica wordline, which the strap loads (see "Replica wordline slowed by the column strap").

The sense bench, with both replica nets' wire read from the extraction, now gives these nominal figures in ns from RWLEN.

| corner | layout | far wordline | replica wordline | replica bitline | SE | margin |
|---|---|---|---|---|---|---|
| tt | replica row | 0.165 | 0.184 | 0.410 | 0.559 | 245.8 mV |
| tt | replica column | 0.167 | 0.176 | 0.373 | 0.515 | 186.2 mV |
| ss | replica row | 0.314 | 0.349 | 0.703 | 1.044 | 296.5 mV |
| ss | replica column | 0.318 | 0.333 | 0.651 | 0.963 | 230.9 mV |

The schematic replica gave the replica bitline at 0.352 ns and SE at 0.494 ns at tt, and 0.606 and 0.918 ns at ss. SE still comes 21 ps later at tt and 45 ps later at ss.

## Run

`signoff extract signoff/array.toml array` after `make netlists layout`, with each net's total capacitance read from the extraction, then `signoff sim signoff/keirow.toml sense --corner tt --samples 0` and the same at ss on that extraction.
