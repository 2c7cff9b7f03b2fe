# The replica bitline rose far above VDD at every read

## What was seen

The access bench at tt on the extracted array, on commit 2f7246b with the replica bitline RBLR saved, put RBLR 712 mV above VDD at -20 C and 802 mV above it at 85 C, about 80 ps after the replica wordline crossed half VDD. The read bitlines rose 50 to 106 mV. At ff RBLR reached about 2.8 V on 1.8 V devices, so the replica precharge pfet's drain junction was forward-biased into its n-well at every read and the detector's gates saw the same voltage.

## Cause

All 16 cells of the replica column discharged RBLR, each through the bitcell's stack of a 2 um storage-gated device with its gate at VDD over a read-wordline device on RWLR. Before a read, each stack node sits near VDD less a threshold. As the replica wordline rises the stack node falls to VGND, and the long device's channel charge grows by about 1 fC. The device model takes part of that charge from the drain, which is RBLR. Sixteen stacks on about 20 fF of bitline, wire and detector gate lifted it 0.7 to 0.9 V while PCHB had already released the precharge. The extraction gives only 0.09 fF from RWLR to RBLR, so the wire was not the cause. A read bitline has one such stack, which is why it rises only 50 to 106 mV.

## What was tried

We ran a schematic deck of the replica alone, with the replica column's 16 cells and the replica row cut from the array netlist and the extracted wire loads as capacitors, at each corner. This deck was a design aid outside the project's benches and is not committed. Its figures are given with the corner's supply and temperature.

| replica | RBLR above VDD, tt | RBLR above VDD, ff | RWLR to SE at tt |
|---|---|---|---|
| 16 stacks, precharge released by PCHB | 909 mV | 936 mV | 305 ps |
| 3 stacks, precharge released by PCHB | 214 mV | 254 mV | 607 ps |
| 3 stacks, no input gate and half the detector pfet | 300 mV | 358 mV | 543 ps |
| 16 stacks, 5 um precharge released by the replica wordline | 262 mV | not run | 277 ps |
| 12 stacks, 5 um precharge released by the replica wordline | 189 mV | 236 mV | 305 ps |

- Fewer stacks hold the rise down but slow the replica. With three stacks, `make trim-saec` at tt chose code 0 with 491.5 mV at SE against the 120 mV target, so reads swung far more than they need. A lighter bitline raises the rise per stack as much as it speeds the fall, so the time at a given rise barely moves.
- The precharge must still be on while the stack nodes fall. Released by PCHB, it is off before the replica wordline starts. Gated by the replica wordline alone, it would come back on when the wordline falls after SE, drop SE and fire the wordlines again.

## Fix

- The replica's precharge pfet is 5.04 um and is released by its own gate, RELEASE = PCHB and (RWLR or SE). It stays on while the replica wordline rises and returns the shed charge to VDD, and SE keeps it off for the rest of the high phase. In a cycle without a read it holds RBLR at VDD all cycle.
- Twelve of the replica column's cells discharge RBLR, from the end far from the replica row. The four next to it keep both stacks tied off as load.

With it, the access bench at tt on the extracted array put RBLR 162 mV and the far read pair 98 mV above VDD at -20 C, with access at 1.207 ns against 1.204 ns before. `make trim-saec` chose code 0 at tt, ff and sf and code 1 at ss and fs.

## Test

The access bench prints replica_peak_mv and read_pair_peak_mv at every corner and both temperature ends, and the project rows replica_bitline_peak and read_bitline_peak hold each to 300 mV.
