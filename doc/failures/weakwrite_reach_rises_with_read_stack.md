# Reach rises with the slower read stack

## What was seen

The storage-gated read devices XRS and XRSB went from w=0.84 l=0.15 to w=0.42 l=2, which adds about 6 fF of gate to Q and to QB. With the same one-cell reach search, the reach rose at every corner, so the screen now passes cells with much weaker pull-ups than before.

| corner | reach at code 0 before (kohm) | after (kohm) | reach at code 6 before (kohm) | after (kohm) |
|---|---|---|---|---|
| tt | 41.7 | 119.4 | 10.5 | 63.5 |
| ss | none | none | 145.0 | 281.5 |
| ff | 12.4 | 42.4 | 5.3 | 26.9 |
| sf | 82.3 | 190.9 | 8.3 | 87.8 |
| fs | 50.6 | 127.4 | 18.0 | 67.8 |

At ss, codes 2 and 3 no longer have a reach either, since a cell with 500 kohm in its pull-up's drain now holds there. Code 6 is still the chosen code at every corner, and the open-pull-up cell still flips with every good sample holding, so the weak_write row is met.

## Cause

The added capacitance on the storage nodes. In the tt search at code 0, the cells of 118.4 and 120.4 kohm both settle within 1 ns to about 1.07 V on Q and 0.61 V on QB while the wordline is high. The 120.4 kohm cell then drifts to 1.02 V and 0.66 V by the end of the pulse and falls over as the wordline closes, while the 118.4 kohm cell recovers. The flip near the reach is decided late in the pulse or as the wordline closes.

We ran the same reach search at tt on two copies of the netlist. With the storage-gated devices at 0.42/0.15 um, the reach came back to 6.2 kohm at code 6 (31.2 at code 0). With 6 fF added from Q and from QB to VSS in that copy, it rose again to 62.5 kohm at code 6 (119.4 at code 0), against 63.5 kohm with the 2 um devices. The gate area, not the device's current, sets the reach.

The time within the pulse does not. With control's pulse replaced by a stand-in of 4 ns or of 8 ns, the tt reach at code 6 lay between 63.4 and 64.1 kohm for both. We took it that the cell is decided as the wordline closes. `make weakwrite-marginal` shows otherwise at tt and code 6 (doc/records/weakwrite_marginal.txt, doc/weakwrite_marginal.png). It makes one weak write on a cell 2% weaker and one on a cell 2% stronger than the 63.5 kohm reach, saving Q, QB, both bitlines and the wordline. Both cells settle within about 0.3 ns of the wordline's rise to Q near 1.1 V and QB near 0.6 V, while their fight lifts the low-going bitline from its unloaded 0.58 V to about 0.83 V through the resistive leg. The weaker cell then drifts, crosses about 2.4 ns after the rise and has flipped by about 3 ns, before the wordline starts to fall at about 3.4 ns. The stronger cell keeps Q about 0.6 V over QB until the wordline falls and recovers as it closes. So at this code a marginal cell is decided while its wordline is high, by a slow drift from a state that both cells share, and the step at the wordline's fall only releases the one that held.

## Fix

None yet. A longer weak-write pulse would not help, as the stand-in runs show. The long channel could move to the read-wordline devices XRW and XRWB, whose gates sit on RWL, which keeps the read current while taking the load off the storage nodes but adds about 190 fF to each read wordline and needs a review of the read path and the cell's layout first.

## Run

`make weakwrite-marginal` at tt on the present design, schematic. `make trim` on the current design, and the trim search at sf on a copy of the design from before the read stacks were slowed, on the schematic. The earlier reaches at tt, ss, ff and fs are those of the previous trim table, from the same search. The two copies were searched by a probe that calls the reach search of benches/weakwrite.py on an edited copy of signoff's netlist, and the stand-in pulses by a probe that bisects the resistance at code 6 through the bench's own stand-in pulse, both at tt and outside the repository.
