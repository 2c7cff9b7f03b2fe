# SAEC code 0 met the search target at every corner

## What was seen

After the replica path was shortened (sense_enable_after_full_swing.md), the SAEC search still chose code 0 at all five corners. The nominal margins at code 0 and code 7 were these.

| corner | code 0 (mV) | code 7 (mV) | latch split at code 0 (ns) |
|---|---|---|---|
| tt | 1305 | 1644 | 0.194 |
| ss | 1189 | 1393 | 0.314 |
| ff | 1379 | 1782 | 0.166 |
| sf | 1169 | 1410 | 0.282 |
| fs | 1327 | 1723 | 0.162 |

The search target is 120 mV, so no corner comes near it, and no corner needs code 7.

## Cause

A read bitline moves fast against the logic that fires SE. Its differential grows from 60 to 400 mV in 96 ps at ss, 81 ps at sf and 55 ps at tt. The replica cannot cross before the real bitline starts to move, because its stacks sit at the far end of a wordline with a real row's load. From the replica crossing, the three inversions to SE take 267 ps at ss, 212 ps at sf and 149 ps at tt, and most of that is the SE driver on the 16 readouts. For code 0 to fall short of 120 mV, SE would have to follow the replica crossing within about 15 ps at ss, and at tt before it.

## Fix

Each way to a trim that matters changes the plan, and we weighed three.

- Launch the sense-enable chain ahead of the far wordline, from RWLEN, with the replica bitline only as a late bound. SE then no longer follows the cell current, which the plan's replica is there to do. A chain started at the replica wordline's far end is not early enough. Adding the same 267 ps at ss and 149 ps at tt to the far wordline's crossing lands past the point where the differential reaches 400 mV.
- Slow the bitline with more capacitance or less read current.
- Keep SAEC as a trim that only adds delay, with steps of 8 to 14 ps.

We took the second, with less read current, because the swing at SE is then set by the cell itself and the replica still tracks it. The read_margin limit and the search target are unchanged.

- Each read stack's storage-gated device is 0.42/2 um and its read-wordline device 0.42/0.15 um. A stack then carries about 26 uA at tt with 1.8 V across it, against 252 uA before.
- The replica has 32 stacks of the same sizes, which are also the replica wordline's whole load of 32 read gates, as on a real row.
- LCLK is split off SE through two inverters in the replica, so that SE drives only the 16 amplifier tails and reset devices.
- The detector pfet is 3.36 um, the D1 pfet 0.84 um and the SE pfet 12 um.

The nominal margins from the sense deck at the extreme codes are these.

| corner | code 0 (mV) | code 7 (mV) | SE after RWLEN at code 0 (ns) |
|---|---|---|---|
| tt | 113.7 | 176.6 | 0.458 |
| ss | 148.3 | 194.7 | 0.852 |
| ff | 90.1 | 159.8 | 0.357 |
| sf | 111.6 | 168.1 | 0.660 |
| fs | 126.2 | 193.8 | 0.388 |

Code 0 misses the 120 mV target at tt, ff and sf, and no corner needs code 7, so the trim is live. A step moves SE by 6 to 9 ps and the differential by 7 to 10 mV. The far wordline arrives earlier than before (0.165 ns after RWLEN at tt against 0.192 ns), because its read-wordline gates are smaller.

The long device brings a hazard. As a stack turns on, its channel draws charge from the bitline and lifts it. A real bitline rises by about 50 mV before it falls, and the replica bitline, with 32 stacks, by about 1 V above VDD at tt. The replica must undo that lift before it crosses, so it tracks the real bitline's lift. In a probed read at tt the differential turned positive only 0.19 ns after the far wordline crossed half VDD.

The read device lies along the row in the redrawn bitcell (see the datasheet's array section for its size).

## Run

The first figures came from `search_saec` of benches/sense.py at each corner through a scratch bench outside signoff, and from `signoff sim signoff/keirow.toml sense --corner X --samples 0`. The figures for the slow read stack came from the sense deck's `sample` at codes 0 and 7 through a scratch bench outside signoff at each corner, on the schematic with nominal devices. Codes 0 and 7 were also run on a scratch copy of the sense deck with its waveforms probed.
