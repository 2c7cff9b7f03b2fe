# keirow datasheet

keirow is a 16-word by 16-bit register file with one read port and one write port, for the line buffer of an image-sensor readout chip. A read and a write of any two words can be made in every cycle of a 50 MHz clock. Every figure below comes from ngspice and names the run that made it. The pattern and access runs take the array from its capacitance-only extraction, and the block benches simulate the schematic.

## Pins

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V |
| VGND | supply | read-stack rail, 0 V in operation and 100 mV in standby, driven through 10 ohm or less |
| CLK | input | 50 MHz clock |
| RE, RA[3:0] | input | read enable and read address |
| WE, WA[3:0], DIN[15:0] | input | write enable, write address and data |
| DOUT[15:0] | output | read data, held until the next read |
| TE | input | weak-write test enable |
| WWC[2:0] | input | weak-write level code, 0 is the lowest level |
| SAEC[2:0] | input | sense-enable delay code, 0 is the shortest delay |

## Cycle

All inputs are sampled at the rising edge of CLK, with 1.5 ns of setup and 0.3 ns of hold. The read uses the high phase and the write the low phase, so a read and a write of the same word in one cycle return the old data.

- RA and RE pass through latches that are transparent while CLK is low.
- At the rising edge the bitline precharge turns off and the read and replica wordlines rise. The replica fires sense enable, which latches the sense amplifiers and ends the wordlines. DOUT updates within the high phase.
- At the falling edge the bitlines and sense amplifiers precharge, and a self-timed WWL pulse writes the word captured at the rising edge.
- With RE low no read wordline fires and DOUT keeps its last value. With WE low no write wordline fires.

## Weak-write test mode

With TE high, a write does not pull the low-going write bitline to VSS. Its weak leg, a resistive divider whose lower device is gated by WLEV, holds that bitline at a level set by WWC, and the other bitline stays at VDD. A good cell keeps its state because its pull-up current lifts its storage node above the level, while a cell with an open pull-up flips. The tap string and the legs draw current only while TE is high, about 28 uA for the string and 18 uA for each leg while WEN is high.

| rule | value | run |
|---|---|---|
| TE rises before the rising edge of the first weak-write cycle | at least 20 ns (WLEV settles to a quarter step within 11.2 ns at every corner and code) | `tap_settle` of benches/weakwrite.py, run once at each corner outside signoff, schematic |
| WWL pulse needed by a weak write | about 2.5 ns at ss, the slowest-flipping corner | `minimum_width` of benches/weakwrite.py, run once at each corner outside signoff, schematic |

The WWL pulse of control serves normal and weak writes alike, and the sign-off run holds it to at least 2.5 ns in the project row weak_write_pulse. WWC 0 gives the highest level on the bitline, which is the weakest pull.

### Level and reach against code

The reach of the screen is the resistance in the drain of a cell's pull-up at which the nominal cell just flips. A cell whose pull-up is weaker than that fails the screen, so a lower reach screens further. The levels and reaches below come from the trim search on the schematic (`make trim`, stored in trim/codes.csv). An empty reach means that even 500 kohm held.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt level (mV) | 649 | 631 | 616 | 607 | 596 | 589 | 582 | 577 |
| tt reach (kohm) | 41.7 | 31.2 | 22.9 | 18.9 | 14.6 | 12.4 | 10.5 | 9.0 |
| ss level (mV) | 1090 | 563 | 530 | 517 | 503 | 495 | 488 | 482 |
| ss reach (kohm) | | | 450.1 | 330.9 | 231.8 | 184.8 | 145.0 | 121.3 |
| ff level (mV) | 709 | 696 | 684 | 675 | 665 | 659 | 653 | 648 |
| ff reach (kohm) | 12.4 | 10.4 | 9.7 | 7.6 | 6.5 | 5.9 | 5.3 | 4.8 |
| sf level (mV) | 596 | 571 | 559 | 551 | 540 | 534 | 528 | 523 |
| sf reach (kohm) | 122.4 | 93.9 | 67.7 | 60.9 | 44.4 | 39.7 | 34.4 | 30.7 |
| fs level (mV) | 672 | 652 | 636 | 625 | 614 | 607 | 600 | 595 |
| fs reach (kohm) | 50.6 | 39.1 | 31.7 | 26.9 | 22.5 | 20.1 | 18.0 | 16.6 |

The search runs one weak cell at a time in a full column of 16 cells, with the row's other 15 cells good, and bisects each code's bracket to 3%. The reach then falls with the code at tt, ss, ff and fs. At sf the search did not close within its 48 runs, so the sf row still comes from the earlier search, which held 14 weak cells on the row's lightly loaded columns and is not comparable with the other rows (doc/failures/weakwrite_reach_cliff_at_fs.md).

### Code rule

At each corner the weakwrite bench's staircase (`wwc_hold`) makes weak writes at codes 0 to 7 in rising order on 30 mismatch samples and reports each sample's highest holding code. The chosen code is the one with the lowest reach among the codes where every good sample still holds one code higher and every open-pull-up cell flips (scripts/hold_codes.py). The string ends about 60 mV above the good cells' edge, so every good sample holds to code 7 at four corners and the rule picks code 6 there. At 30 samples each for fs and for the ff, 1.5 V, 85 C crossing, every sample held to code 7 and flipped its open-pull-up cell from code 0 (`make weakwrite-sweep`, doc/records/weakwrite_sweep.txt). At two other crossings no code screens. At ss with 1.95 V and -20 C the weakest of 30 good samples flips at code 1, and at sf with 1.5 V and -20 C 17 of 30 good samples flip even at code 0 (`make weakwrite-crossings`, doc/records/weakwrite_crossings.txt). The test mode must not be used at those conditions until the string is revised.

## Trim codes

The codes are chosen per corner by `make trim` and stored in trim/codes.csv, which the benches read.

| corner | SAEC | read margin at the code (mV) | WWC | weakest good sample holds to | weak-write window (mV) |
|---|---|---|---|---|---|
| tt | 0 | 1305.4 | 6 | 7 | 539.9 |
| ss | 0 | 1189.0 | 6 | 7 | 443.0 |
| ff | 0 | 1378.6 | 6 | 7 | 871.0 |
| sf | 0 | 1169.2 | 1 | 2 | 1059.2 |
| fs | 0 | 1326.7 | 6 | 7 | 709.8 |

The read margin is the bitline differential at sense enable less the sense amplifier's trip, on the nominal cells of the SAEC search. The search takes the shortest code whose margin reaches 120 mV with the latch outputs split by 80% of VDD within 0.5 ns of sense enable. Code 0 meets it at every corner, because the bitlines still move by 1.17 to 1.38 V before sense enable, so SAEC only adds delay. The weak-write window is the span of bitline level over which a good cell holds while an open-pull-up cell flips.

Access time against SAEC, from `make saec-sweep` on the schematic with the plan's estimated wire loads and a 50 ps maximum step (doc/records/saec_sweep.txt), at the corner's own temperature:

| SAEC | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.5 V, -20 C (ns) | 2.03 | 2.04 | 2.05 | 2.07 | 2.08 | 2.09 | 2.11 | 2.12 |
| ff, 1.95 V, 85 C (ns) | 0.91 | 0.93 | 0.93 | 0.94 | 0.95 | 0.96 | 0.96 | 0.98 |

## Array

The array is drawn by layout/array.py with klayout.db and checked by signoff/array.toml, which passes DRC in the kit's KLayout deck and in Magic's full rules, matches cells/array.spice in LVS, and holds the read bitline's fall on the extracted array to at most 0.6 ns at every corner. Rows are mirrored, so each pair of rows shares one VGND rail, which is joined to metal-1 spines at both array edges. Wordlines run on metal 2 and bitlines on metal 1, and tap rows sit above and below the array.

| | size (um) | area (um2) | area a bit (um2) |
|---|---|---|---|
| bitcell | 7.67 by 1.64 | 12.58 | 12.58 |
| array with tap rows, spines and port ends | 127.52 by 29.44 | 3754 | 14.66 |

The standard-cell bit that it replaces, the kit's sky130_fd_sc_hd__dlxtp_1 latch (5.52 by 2.72 um) with an ebufn_1 read driver (3.68 by 2.72 um), takes 25.0 um2 before routing, so our bit takes half of that, or 0.59 of it with the array's edges. The sizes come from `python3 layout/array.py` and the kit's LEF.

The extraction replaces the plan's estimated wire loads. The figures are each net's total capacitance with coupling, from `signoff extract signoff/array.toml array` read by `python3 scripts/array_loads.py`.

| net | extracted (fF) | estimate it replaces (fF) |
|---|---|---|
| RBL, RBLB | 7.44 to 7.47 | 10 |
| WBL, WBLB | 6.73 to 6.74 | 10 |
| RWL | 38.07 to 38.10 | 15 |
| WWL | 33.78 to 39.85 | 15 |

The wordlines carry about 2.5 times the estimate, because four metal-2 tracks per row sit at minimum pitch. Access is set by the replica path, and at tt it was 1.409 ns on the extracted array against 1.410 ns on the schematic with the estimates (`signoff sim signoff/keirow.toml access --corner tt`, before the read path was shortened).

![Bitcell](bitcell.png)

![Corner of the array](array_corner.png)

The two pictures are drawn by `make pictures` from the built GDS.
