# String level moves against the good cells' edge

## What was seen

We set out to put the good cells' edge inside the string's range at every process, at both temperature ends and at both supplies, so that one code per process serves the whole range. The edge is the unloaded bitline level below which the nominal good cell flips under the weak write.

The nominal staircase of all eight codes at the five corners and the 16 crossings of the range shows where the present string stands. The good cell holds to code 7 at 17 of the 21, so the edge lies below the whole range there. It holds only to code 3 at sf with 1.5 V and -20 C, and only to code 2 at sf with 1.95 V and -20 C, a crossing that had not been run before. With 30 samples at that crossing, 4 good samples flip even at code 0 and 22 flip at the sf code (WWC 6). Run again with 30 samples, sf with 1.5 V and -20 C still holds its weakest good sample only to code 0, and 22 samples flip at WWC 6 where the earlier record had 18. At fs with 1.5 V, at both temperatures, the bench stops because the open-pull-up cell never holds its 1 (see the note on the open cell at fs and 1.5 V).

To find the edge where the string does not reach it, we forced WLEV by a source in a staircase of 14 steps from 0.8 V to VDD, on a copy of the leg whose lower resistor is 6 um instead of 17 um. Each entry gives the last level that held and the first that flipped, in mV.

| process | 1.5 V, -20 C | 1.5 V, 85 C | 1.95 V, -20 C | 1.95 V, 85 C |
|---|---|---|---|---|
| tt | 410 / 355 | 322 / 311 | 511 / 430 | 472 / 439 |
| ss | 359 / 324 | 320 / 309 | 530 / 434 | 472 / 438 |
| ff | 357 / 327 | holds at 309 | 509 / 433 | 448 / 424 |
| sf | 576 / 412 | 431 / 393 | 622 / 456 | 559 / 490 |

At fs with 1.95 V and -20 C the cell held at 381 and flipped at 360 mV.

The edge rises at -20 C, by about 60 mV at tt and 80 mV at sf with 1.5 V, and it sits 100 to 150 mV higher at sf than at the other processes. The present string does the opposite. Its levels fall by 41 to 69 mV from 85 to -20 C at every code, and at sf they sit about 40 mV below those at tt.

| condition | code 0 (mV) | code 7 (mV) | largest step (mV) |
|---|---|---|---|
| tt, 1.5 V, -20 C | 568.7 | 483.6 | 22.4 |
| tt, 1.5 V, 85 C | 611.7 | 543.0 | 14.6 |
| sf, 1.5 V, -20 C | 528.0 | 458.7 | 17.1 |
| sf, 1.5 V, 85 C | 583.7 | 523.4 | 12.5 |
| fs, 1.5 V, -20 C | 611.5 | 504.6 | 29.1 |

## Cause

The leg's level-setting nfet sits in triode with its gate on WLEV, and WLEV is the diode's gate voltage at a current set by res_high_po. The device's resistance then follows the nfet's mobility, which rises at -20 C, so every level falls in the cold. The good cell's edge follows the cell instead. Its own inverter's trip, from a DC run with input and output joined, is lowest at sf (573 mV at 1.5 V and -20 C against 675 mV at tt), yet the edge is highest there, so the edge is set by the pull-up's current against the access devices and not by the trip.

## Attempts

- A wider string on a lower leg. With the leg's lower resistor at 8 um and the three segments 1.6 times longer, code 7 reached 367 mV at tt with 1.5 V and -20 C. The largest step grew to 60.8 mV (ss, 1.5 V, -20 C, code 0 to 1) against the 30 mV of review item B2, because the leg's level is steepest where WLEV is lowest. The fall from 85 to -20 C grew to 71 mV at code 7 at tt, so the string moved further from the edge in the cold.
- A level set as a fixed share of VDD, for instance a servo of the leg onto a resistor tap. It removes the string's own drift, but the edge itself spans about 0.20 VDD (tt and ss at 1.5 V and 85 C) to 0.33 VDD (sf at 1.5 V and -20 C). Eight codes with at most 30 mV a step at 1.95 V span at most 0.108 VDD, so no fixed share reaches both ends with a code to spare.
- A half-cell replica, judged at DC as a servo of infinite gain would see it. A pull-up of the cell's size with its gate at VSS and a resistor in its source fed an access device of the cell's size into a copy of the leg, and we looked for the WLEV at which its storage node fell to the trip of the cell's inverter. With up to 20 kohm in the source the node stayed above the trip even with WLEV at VDD at every condition, and 40 kohm reached it only at sf with 1.5 V and -20 C, while the whole cell flips at 355 to 410 mV at tt with 1.5 V and -20 C. The far side decides the flip. The bitline held at VDD lifts QB through its access device (to about 0.6 V at tt in the marginal run), which takes gate drive from the pull-up, so a replica of one side does not find the edge.

- WLEV as a share of VDD with a 0.42/1 um nfet, its gate on TE, in the lower arm, so that a stronger or colder nfet lowers WLEV. On the leg with the 8 um lower resistor, the weak codes then rose in the cold as the edge does (code 0 at tt with 1.5 V went from 688 mV at 85 C to 1006 mV at -20 C), but the strong codes still fell (code 7 from 380 to 322 mV), and the steps reached 186 to 512 mV, because WLEV came within about 0.3 V of the threshold at code 0. The leg's own device falls in resistance in the cold whenever it runs well above threshold.
- The whole cell in its write state at DC. With the cell's wordline at VDD, its far bitline held at VDD by a write driver and WLEV swept upward from the held state, the nominal cell at tt with 1.5 V and -20 C flipped only at 285 mV, against 355 to 410 mV in the weak write, and at tt, ss and fs with 85 C it held at every WLEV up to VDD. The weak write is decided while the cell's storage node shares its charge with a bitline sitting at the level when the wordline opens, which no DC replica sees.

- A fixed share of VDD set by resistors alone, built and run over the whole range. Each bitline got its own res_high_po divider across VDD, 56 kohm above a 3 um pfet switch and 31 kohm below, then seven equal 1.1 um units in binary segments that 4 um nfets near VSS short by code, and a 4 um nfet at the bottom. A pass gate, a 2 um low-threshold nfet and a 1/0.35 um low-threshold pfet, joined the bitline to the divider's middle in test mode only. The nominal staircase over the 21 corners of the range put code 0 at 0.442 to 0.445 VDD and code 7 at 0.355 to 0.359 VDD, with at most 27.6 mV a step (ff, 1.95 V, -20 C). With 30 samples at every corner and crossing, the weakest good sample held to code 7 over the tt, ss and ff ranges and to code 3 over the sf range (code 3 at sf with 1.5 V and -20 C, code 5 at 1.95 V and -20 C), so every crossing had a code to spare and sf would take code 2. The share did not need to span the whole edge, as the attempt above assumed, since only each process's cold end binds its code. Every open-pull-up sample flipped from code 0, at ss from code 1. It missed the supply current. The pattern bench at tt read 301.66 uA against at most 300 uA, where the present design reads 294.42 uA in the same run on this machine, and with the legs emptied 295.91 uA. The extra charge falls in the half nanosecond after the write window closes, 118 fC a cycle, and neither a one-leg transient (3.1 fC a rising bitline edge against 3.6 fC for the present leg's switch) nor the weakwrite bench's deck with control and all 16 drivers (1916 fC a normal-write cycle at tt against 1949 fC) shows it, so its cause was not found. The pass gate carries it. With the gates that drive it but no divider the pattern bench read 300.92 uA, and with the divider and those gates but no pass gate 295.37 uA. Its reach also rose, since the levels sit higher than the string's. The trim search, stopped part way, bracketed the reach at code 6 between 48.6 and 81.6 kohm at tt and between 34.6 and 41.4 kohm at ff, at the first temperature it had searched there, and at ss with -20 C no pull-up up to 500 kohm flipped at code 6. Two earlier cuts of it failed as well. Pass switches with VDD on their gates left the bitline up to 520 mV above code 0's share when the wordline opened at ss, and still 80 mV above it as low-threshold devices. A divider with the bitline as its middle node put its own 30 fF on every bitline and read 328.21 uA at tt.

The present string has the pass-switch fault too, worst at fs and ss with 1.5 V (failure note "First weak write runs above its level").

## Fix

None yet. A fixed share of VDD serves every crossing, but the divider that sets it raises the supply current past its limit for a cause not yet found. The level has to follow the good cells' edge in the weak write itself, which moves with the process, the temperature and the supply and is set by the dynamics of the first nanoseconds of the pulse. A DC replica of either side of the cell, or of the whole cell, misses it by 70 mV or more, so the next revision needs either a replica weak write on a replica column that sets WLEV while TE is high, or a level that carries the edge's own movement with process and temperature. Until then crossing_weak_write_sf_cold stays open, and sf at 1.95 V and -20 C joins it.

## Run

The nominal staircase is `signoff sim crossings/keirow_crossings.toml wwc_hold --samples 0` over the 21 corners of the range, and the 30 samples are the same bench with `--corner sf_cold_1v95` and `--corner sf_cold` and `--samples 30 -j 2`, read by scripts/hold_codes.py. The edges come from a probe of the weakwrite bench's staircase with WLEV forced in place of the string, and the string's levels, the cell's trip and the two replicas from DC runs, all at each process's own res_high_po corner, on the schematic and outside the repository. The fixed-share divider was run on a copy of the design outside the repository: the nominal staircase and 30 samples over the range with `signoff sim crossings/keirow_crossings.toml wwc_hold`, the trim search `signoff sim signoff/keirow.toml trim_wwc` stopped after its first corners, and `signoff sim signoff/keirow.toml pattern --corner tt` on it, on the present design and on copies of its deck with the legs emptied, without the divider and without the pass gate, and a copy of the weakwrite bench's tt deck on both designs with the supply current saved.
