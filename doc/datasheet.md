# keirow datasheet

keirow is a 16-word by 16-bit register file with one read port and one write port, for the line buffer of an image-sensor readout chip. A read and a write of any two words can be made in every cycle of a 50 MHz clock. Every figure below names the run that made it and says whether it comes from the model, the schematic or the extracted layout. The circuit figures come from ngspice. The pattern, access, timing and energy runs take the array from its capacitance-only extraction, and the block benches simulate the schematic. The model runs in Icarus, and the self-test controller goes through OpenROAD.

## Pins

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V |
| VGND | supply | read-stack rail, 0 V in operation and 100 mV in standby, driven through 10 ohm or less |
| CLK | input | 50 MHz clock, stopped only while low |
| RE, RA[3:0] | input | read enable and read address |
| WE, WA[3:0], DIN[15:0] | input | write enable, write address and data |
| DOUT[15:0] | output | read data, held until the next read |
| TE | input | weak-write test enable |
| WWC[2:0] | input | weak-write level code, 0 is the lowest level |
| SAEC[2:0] | input | sense-enable delay code, 0 is the shortest delay |

## Cycle

RE, RA, WE, WA and DIN are sampled at the rising edge of CLK, with 1.5 ns of setup and 0.3 ns of hold (Timing, below). TE, WWC and SAEC are not sampled. They reach the write drivers, the tap string and the replica directly, so they are static levels that change only in cycles without a write, and TE rises at least 20 ns before the first weak write and falls only after the last weak write's cycle has ended. The read uses the high phase and the write the low phase, so a read and a write of the same word in one cycle return the old data.

- RA and RE pass through latches that are transparent while CLK is low.
- At the rising edge the bitline precharge turns off and the read and replica wordlines rise. The replica wordline runs along a drawn replica row with a real row's 32 read gates and then down a drawn replica column, where twelve cells discharge the replica bitline, which fires sense enable through the SAEC delay. The replica bitline's own precharge lets go only once the replica wordline is up, so the charge that the stacks shed as they turn on goes to VDD and the bitline stays within 0.3 V of it. Sense enable latches the sense amplifiers and ends the wordlines. LCLK follows sense enable through two inverters and opens the output latches. DOUT updates within the high phase.
- At the falling edge the bitlines and sense amplifiers precharge. The write window WIN opens, the write drivers swing the write bitlines, and two stages later a self-timed WWL pulse writes the word captured at the rising edge. The window closes after the wordline has fallen, and both write bitlines of every column then stand at VDD through the next high phase, so a read does not depend on the data being written. In test mode the drivers keep the whole-cycle timing of WEN, because the weak level needs most of the high phase to settle.
- The first read after power-up returns the stored word, since WIN stays closed until the first falling clock.
- With RE low no read wordline fires and DOUT keeps its last value. With WE low no write wordline fires.
- CLK may stop only while low, for any length of time. With CLK low the precharge holds every read bitline and the replica bitline at VDD, the wordlines are off and DOUT holds. With CLK held high after a read the replica bitline floats low, since SE holds its precharge off, and the precharge pfet's leakage could bring it back up, so sense enable could drop and the wordlines fire again without a new read. In a cycle without a read the replica precharge holds the bitline all cycle, but the rule does not rest on it.

### Timing

The stated values are the ones a user designs to. Each is checked by `make timing` (doc/records/timing.txt), which runs the whole macro on the extracted array at ss (1.5 V, -20 C) and ff (1.95 V, 85 C) at the corner's trim codes and a 0.2 ns maximum step. Each search moves one group's edges against the sampling edge, one step a test, and reads back a word that shows a wrong capture. The measured value is the tightest step at which that test and every looser one read right, so the true figure lies between it and the next step tried, 0.1 ns away for the input groups.

| parameter | stated | measured at ss | measured at ff |
|---|---|---|---|
| clock period | 20 ns | 10 ns passes, 8 ns fails | 8 ns passes, 6.5 ns fails |
| RE and RA setup before CLK rises | 1.5 ns | 0.1 ns | 0.1 ns |
| RE and RA hold after CLK rises | 0.3 ns | 0.2 ns | 0.1 ns |
| WE, WA and DIN setup before CLK rises | 1.5 ns | 0.1 ns | 0.1 ns |
| WE, WA and DIN hold after CLK rises | 0.3 ns | 0.2 ns | 0.1 ns |
| TE rise before the rising edge of the first weak write's cycle | 20 ns | see below | see below |
| TE fall after the end of the last weak write's cycle | 0 ns | -2 ns | -6 ns |
| CLK to the last DOUT bit, at the corner's SAEC | 5 ns at most | 2.471 ns at -20 C | 1.011 ns at -20 C |
| CLK low phase at the 20 ns period | at least 9.5 ns | 3.0 ns passes, 2.5 ns fails | 4.0 ns passes, 3.5 ns fails |
| CLK stop level | low only, for any length | not run | DOUT held through 10 us, within 0.07 mV |

The write pulse and the write window are timed from the falling clock and must end before the next rising edge. A low phase that cuts them lets the next word's data reach the write bitlines while the written word's wordline is still open. At ff and 3.5 ns every such word read back as the OR of its data and the next write's, and at ss and 2.5 ns one bit per byte was wrong (`make timing-low-phase`, doc/records/timing_low_phase.txt, extracted array, 0.2 ns step, nominal). Which path wins is a race that moves with the corner, so the stated low phase keeps the pulse and the window whole at ss, where the window closes about 9 ns after the falling clock (doc/failures/write_cut_by_short_low_phase.md). The low-phase and stop runs were made on the replica with three stacks and the readout before its resizing, and sf was not run. The stop at ff read the same word before and after a 10 us stop with CLK low, and the replica bitline stayed at 1.947 V or above (`make clock-stop`, doc/records/clock_stop.txt, extracted array). A stop with CLK high was not run.

At ss and 8 ns the word written in one cycle reads back old in the next. The write's self-timed wordline then ends after the next rising edge, which the specification's 20 ns leaves far behind. A negative TE fall means that TE may fall that long before the weak write's cycle ends and the write still stays weak. Access is from the CI run named under Characteristics and is not part of `make timing`. The period, setup, hold and TE rows were measured before the released replica precharge and the resized readout, write drivers and control, and the whole of `make timing` has not been rerun on the present design.

Every cell of the extracted array is good, so a weak write leaves a word unchanged however late TE rises, and the search passed at both values it tried, 20 and 0.5 ns. What sets TE's rule is the weak level. WLEV settles to a quarter step within 11.2 ns of TE rising at every corner and code (`tap_settle` of benches/weakwrite.py, schematic), and 20 ns covers it. WWC moves WLEV only while TE is high, so a code set while TE is low is settled by the same rule. SAEC only shifts sense enable within a read, and no search moved it against the clock. The datasheet keeps both codes as static levels.

## Characteristics

From the CI run of commit 1201e42 on eight cores, at the codes of trim/codes.csv. Sampled figures are the worst corner's mean less 3 sigma of 30 mismatch samples.

| figure | value | where | run on |
|---|---|---|---|
| read access, CLK to the last DOUT bit | 2.471 ns worst, 1.011 ns best | ss at -20 C, ff at -20 C | extracted array |
| replica bitline and far read pair above VDD in a read | 192.1 and 159.1 mV at most | ff at 85 C | extracted array |
| supply current, a read and a write every cycle at 50 MHz | 278.03 uA | tt, 1.8 V | extracted array |
| read margin at sense enable, with the column's write pair moving against the read | 67.07 mV | ff | schematic with the drawn column's and replica's extracted loads |
| hold SNM at 1.5 V | 502.8 mV | sf | schematic |
| read SNM over hold SNM | 100% | every corner | schematic |
| array standby leakage, VGND at 100 mV | 1.1171 uA | ff, 85 C | schematic |
| write margin, wordline fall less the cell's flip | 2.529 ns | fs | schematic |
| good cells flipped by weak writes at the corner's code, 256 a corner | 0 | tt and ss at 1.95 V and -20 C | extracted array |
| model's access against transistors | 0.736% at most | sf | model in Icarus against the extracted array |
| model's differential at sense enable against its block deck | 4.119% at most | ff | model in Icarus against the schematic block deck |
| controller bench and reset test | 0 wrong checks, 0 unknown outputs | tt, once | controller on the model in Icarus |
| controller's worst setup and hold slack, 5% derate | 9.381 ns and 0.101 ns | ss -40 C 1.40 V and ff -40 C 1.95 V | routed layout in OpenROAD |
| controller's DRC violations | 0 | router and the kit's KLayout deck | routed layout |

## Energy per operation

The supply current under Characteristics is that of a read and a write in every cycle. `make energy` splits it by operation and by block, on the extracted array at tt, 1.8 V and 27 C, at tt's SAEC code and the pattern run's 0.4 ns maximum step with bypass (doc/records/energy.txt).

Each operation runs for four cycles. The first settles the state, and the energy of a cycle is VDD times the charge drawn from VDD from one rising clock edge to the next, averaged over the other three. Reads alternate between words 6 and 7, which are bitwise inverses, so every DOUT changes at every read and drives its 20 fF load. Every write stores into word 3 the inverse of what it holds, so all 16 cells flip. The read and write run makes both in each cycle, on different words. With the clock alone RE and WE stay low and no other input moves.

| operation | before, pJ a cycle | now, pJ a cycle | now, mean VDD current at 50 MHz (uA) |
|---|---|---|---|
| read | 6.329 | 5.616 | 156.01 |
| read of the word read last, DOUT standing | 5.190 | 4.621 | 128.36 |
| write | 5.379 | 5.212 | 144.78 |
| read and write | 10.407 | 9.964 | 276.78 |
| clock alone | 1.080 | 0.913 | 25.37 |

Before is the run of commit b50e0b5, on the replica with 16 stacks and PCHB's precharge, and now is the rerun on the present design, both at tt. The mean current is the energy of a cycle times 50 MHz over 1.8 V. The three measured cycles of each operation lie within 0.3 pJ of one another. A cycle with a read and a write costs about what a read cycle and a write cycle cost apart, less the clock that they share.

### Energy by block

Each block's energy is the charge through its own VDD pin times VDD, so the charge that lands on a bitline or a wordline of the array counts with the block that drives it. The table gives each block's energy in the pattern, a read and a write in every cycle, before and now.

| block | instances | read, now | write, now | clock alone, now | pattern, before | pattern, now | change | share of the pattern, now |
|---|---|---|---|---|---|---|---|---|
| clock and control | XCONTROL | 1.176 | 1.630 | 0.905 | 2.290 | 2.012 | -0.278 | 20.28% |
| decoder | XDECODER | 0.247 | 0.205 | 0.001 | 0.596 | 0.592 | -0.004 | 5.96% |
| readout | XREAD0 to XREAD15 | 2.925 | 0.018 | 0.017 | 3.255 | 2.853 | -0.402 | 28.76% |
| replica | XREPLICA | 1.278 | 0.001 | 0.001 | 1.406 | 1.279 | -0.127 | 12.89% |
| write drivers and tap string | XWRITE0 to XWRITE15, XTAPS | 0.002 | 3.022 | 0.001 | 2.714 | 2.880 | +0.166 | 29.03% |
| array | XARRAY | -0.012 | 0.336 | -0.013 | 0.292 | 0.304 | +0.012 | 3.07% |
| whole macro | | 5.616 | 5.212 | 0.913 | 10.552 | 9.919 | -0.633 | 100% |

Energies are in pJ a cycle. The pattern columns are the pattern bench's own stimulus over the window of its supply current, cycles 1 to 31. Its mean current there is 275.53 uA now, against 293.12 uA before.

- We count the tap string with the write drivers, whose weak legs it feeds. It draws current only while TE is high.
- The array's VDD feeds the cells' pull-ups and wells, the replica column's storage gates, which are tied to VDD, and the extracted coupling of the VDD net to the array's lines. In a read the array takes about 0.25 pC from VDD at the rising clock edge and gives about as much back at the falling edge, so its net figures are small and can fall below zero.
- VGND is a return like VSS, held at 0 V through 10 ohm, and its source gives no energy. The charge that the read stacks return through it was drawn from VDD by the precharge in the readout and the replica, where it is counted.
- The input sources lie outside the macro and feed no current into VDD, so their energy is in none of the figures. What they give the input gates on a rising edge they take back on the falling one.
- In every run the blocks' charges add up to the whole supply's within 0.001%, and the bench stops where they differ by more than 0.5%.

What each change saved, from the pattern runs at tt named in doc/failures/supply_current_near_limit.md:

| change | supply current at tt (uA) |
|---|---|
| before, CI run of 7b86a93 | 294.42 |
| replica precharge released by the replica wordline, twelve replica stacks | 290.49 |
| smaller write drivers, window and precharge drivers and output latches | 281.05 |
| read wordline ended sooner after SE | 277.23 |
| write pulse chain without gate capacitors, smaller LCLK driver | 275.32 |
| write pulse chain reverted, since it lost the open-pull-up cell at ss, with the weak-write leg's 0.3 um pfet (CI run of 1201e42) | 278.03 |

The readout and control gave the most. The read wordline's high time in the pattern at tt fell from 838 to 664 ps with the faster end of the read, and column 0's falling read bitline goes down by 781 to 894 mV in the runs with reads, against 828 to 1028 mV before. The write drivers' share rose by 0.166 pJ although their gates were made smaller. Their bitline drivers went from 2 to 1 um, and the write run's energy in them rose from 2.829 to 3.022 pJ. We have not separated the cause, and the 2 um bitline drivers with the smaller gates are the next step to try. The clock alone costs 0.913 pJ a cycle and DOUT's 20 fF loads about 1 pJ when every bit changes, which resizing the macro's gates cannot reach. The supply current stays about 13 uA above the 265 uA that we aim for (signoff/pending).

## Model

model/keirow.sv is a real-number SystemVerilog model of the macro with its logic pins. It stores and returns words on the cycle above, and its read access is the sum of its stages.

access = t_enable + t_wordline + t_replica + t_saec + t_latch + t_dout

The replica stage starts with the replica's own precharge release, t_release after the replica wordline's half crossing, and then runs while the N_on replica stacks pull the replica bitline from its level at the release to the detector's trip, (C_replica (V_release - V_detector) + N_on Q_rise) / (N_on I_replica), where Q_rise is the charge by which each stack falls short of its full current. A stack's current follows its wordline's rise. The read bitline's differential takes off the charge that the selected cell has not drawn by sense enable against that ramp, Q_row, over the pair's capacitance in the read. t_saec is t_saec0 plus the code times one step. The model also gives the read bitline's differential at sense enable against SAEC, and for a weak write it compares each code's bitline level with the flip level of the side being pulled down. The model bench measures every parameter on transistors at the corner, in one block deck with the extracted array's loads, and doc/model.md gives them all with their equations.

### Access from the model and from transistors

The model bench runs the model in Icarus and the whole macro's access deck on the extracted array at the same corner and SAEC code, with the same two reads, loads and definition of access. It also compares the model's bitline differential at sense enable with that of its block deck, the schematic read path with the extracted loads.

| corner | SAEC | model access (ns) | transistors, extracted array (ns) | error | model differential (mV) | block deck (mV) | error |
|---|---|---|---|---|---|---|---|
| tt | 0 | 1.372 | 1.363 | 0.66% | 146.7 | 147.9 | 0.79% |
| ss | 0 | 2.488 | 2.471 | 0.68% | 176.6 | 175.6 | 0.55% |
| ff | 0 | 1.095 | 1.091 | 0.38% | 115.2 | 120.1 | 4.12% |
| sf | 0 | 1.948 | 1.934 | 0.74% | 142.5 | 141.6 | 0.60% |
| fs | 1 | 1.172 | 1.166 | 0.55% | 162.6 | 165.7 | 1.83% |

These come from the sign-off run of model_agreement and model_differential in the CI run of commit 78a3760 (Characteristics). doc/model.md gives the parameters of the runs that fixed the model's replica stage.

At tt `make model-codes` ran the same comparison at all eight SAEC codes on the replica with 16 stacks, before the model's charge terms, and it has not been rerun (doc/records/model_codes.txt). The model's step is 5.7 ps a code against the transistors' 5.3 ps.

| SAEC | model (ns) | transistors, extracted array (ns) | error |
|---|---|---|---|
| 0 | 1.191 | 1.2364 | 3.67% |
| 1 | 1.197 | 1.2432 | 3.72% |
| 2 | 1.202 | 1.2470 | 3.61% |
| 3 | 1.208 | 1.2521 | 3.52% |
| 4 | 1.214 | 1.2609 | 3.72% |
| 5 | 1.219 | 1.2646 | 3.61% |
| 6 | 1.225 | 1.2680 | 3.40% |
| 7 | 1.231 | 1.2738 | 3.36% |

![Access against SAEC](access_saec.png)

The picture is drawn by `make pictures` from the records of `make model-codes` and `make saec-sweep`.

The model's differential at sense enable now follows the block deck's within the 15% of the project row model_differential at every corner, where it read about twice the block deck's before its charge terms (298.4 against 148.4 mV at tt). The read margin of the datasheet still comes from transistors, with the sense amplifier's offset.

## Reads while writing

A read and a write are made in every cycle, and the write bitlines stay at VDD while a word is read. `make readwrite-sweep` reads words of all ones and all zeros on the extracted array, nominal, at each corner's SAEC code, while another word is written with the same or the inverse data, and it reads the differential at SE in all 16 columns (doc/records/readwrite_sweep.txt). It was rerun on the present circuits and codes. The least differential over the columns, in mV, is this.

| corner | SAEC | first read | ones, equal | ones, opposite | zeros, opposite | zeros, equal | largest change |
|---|---|---|---|---|---|---|---|
| tt | 0 | 157.9 | 156.1 | 155.1 | 141.8 | 149.5 | 7.8 |
| ss | 0 | 195.7 | 191.9 | 187.1 | 173.3 | 172.4 | 4.8 |
| ff | 0 | 130.6 | 130.7 | 127.0 | 115.8 | 120.8 | 4.9 |
| sf | 0 | 155.4 | 153.4 | 156.1 | 132.6 | 144.6 | 12.0 |
| fs | 1 | 174.1 | 173.2 | 171.7 | 158.5 | 166.1 | 7.5 |

The largest change is the greatest difference of one column's differential between equal and opposite data. The reads run in the order of the table, starting with the first read after power-up, so the zeros read with opposite data is also the first read after the ones, and the run does not separate that history from the written data.

## Weak-write test mode

With TE high, a write does not pull the low-going write bitline to VSS. Its weak leg, a resistive divider whose lower device is gated by WLEV, holds that bitline at a level set by WWC, and the other bitline stays at VDD. A good cell keeps its state because its pull-up current lifts its storage node above the level, while a cell with an open pull-up flips. The divider's upper arm starts with a 0.3 um long test-mode pfet, whose resistance falls as the supply rises, so the level's share of VDD rises with the supply as the good cells' edge does. The tap string and the legs draw current only while TE is high, about 28 uA for the string and 20 uA for each leg at tt while WEN is high.

| rule | value | run |
|---|---|---|
| TE rises before the rising edge of the first weak-write cycle | at least 20 ns (WLEV settles to a quarter step within 11.2 ns at every corner and code) | `tap_settle` of benches/weakwrite.py, run once at each corner outside signoff, schematic |
| WWL pulse needed by a weak write | about 2.5 ns at ss, the slowest-flipping corner | `minimum_width` of benches/weakwrite.py, run once at each corner outside signoff, schematic |
| cycle after a weak write | no read, leave an idle cycle | `make weak-then-read` at tt, extracted array (doc/records/weak_then_read.txt) |

The first weak write after normal writes starts with its bitline at VDD, and at 1.5 V the leg's switches have not brought it to the code's level when the wordline opens, 32 mV above it at ss at code 6 (508.1 against 475.9 mV in the nominal weakwrite bench and the trim search), so the screen there reaches less far than the trim table gives (doc/failures/weakwrite_first_level_unsettled.md).

In test mode the write drivers follow WEN for the whole cycle, so at the rising edge after a weak write they lift its low-going write bitline from the weak level to VDD while the next read's bitlines float. At tt and code 6 a read in that cycle had up to 37.1 mV less differential at sense enable than the same read after an idle cycle (23.2 mV for ones), with every bit still right, on the replica with three stacks and its later sense enable. The model reads DOUT unknown and prints an error for such a read, and the self-test controller keeps the idle cycle W2a.

A read made in test mode while a weak write changes the written data sees the write pair move at the rising edge. In one nominal tt sense run with TE high, the differential at SE fell from 173 to 127 mV for a 1 and from 151 to 105 mV for a 0, so a tester reads the background back in cycles that make no weak write. The WWL pulse of control serves normal and weak writes alike, and the sign-off run holds it to at least 2.5 ns in the project row weak_write_pulse. WWC 0 gives the highest level on the bitline, which is the weakest pull.

### Flip level

A weak write flips a cell where the bitline level at the code lies below the cell's flip level on the side being pulled down. The model bench takes the flip levels of the nominal cells from the weakwrite bench's staircase at each corner, on the schematic. The open-pull-up cell's is its Q where Q crosses QB in the first weak write that flips it. The good cell held at every code at every corner, and even with WLEV forced to VDD, so its figure is the level of that last run and the true flip level lies lower.

| corner | open pull-up flips below (mV) | good cell flips below (mV) | level at the corner's WWC (mV) |
|---|---|---|---|
| tt | 793.0 | under 513.1 | 605.5 |
| ss | 642.9 | under 382.7 | 475.9 |
| ff | 850.7 | under 582.3 | 680.8 |
| sf | 669.6 | under 425.3 | 524.6 |
| fs | 866.4 | under 550.3 | 633.6 |

The figures come from the model bench's runs in the CI run of 1201e42, named in doc/model.md. With the leg's 0.3 um test-mode pfet, the pull with WLEV forced to VDD no longer reaches the good cell's edge at sf, where the earlier leg flipped it. At all eight WWC codes at tt the model's weak write agreed with the staircase on transistors, the good cell holding and the open-pull-up cell flipping at every code, in `make model-codes` on the replica with 16 stacks, and it has not been rerun since.

### A marginal cell

`make weakwrite-marginal` makes one weak write at tt and code 6 on a cell 2% weaker and one on a cell 2% stronger than the 87.8 kohm reach, on the schematic (doc/records/weakwrite_marginal.txt). The table's reach is the widest over the temperature range, and at tt that is now the one at 85 C, so the run is made there. At 27 C both cells flip, since tt's own reach there is 81.0 kohm. Both settle at once to Q near 1.1 V and QB near 0.56 V, and their pull lifts the low-going bitline from its unloaded 0.64 V to about 0.87 V through the resistive leg. The weaker cell drifts over within the wordline's high time, and the stronger one recovers as the wordline closes.

![Marginal cell in a weak write](weakwrite_marginal.png)

### Level and reach against code

The reach of the screen is the resistance in the drain of a cell's pull-up at which the nominal cell just flips. A cell whose pull-up is weaker than that fails the screen, so a lower reach screens further. The levels and reaches below come from the trim bench on the present leg (`signoff sim signoff/keirow.toml trim_wwc --corner tt,ss,ff,sf,fs --samples 0`, schematic) and are stored in trim/codes.csv. An empty reach means that even 500 kohm held.

| code | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| tt level (mV) | 678 | 658 | 642 | 632 | 620 | 613 | 606 | 600 |
| tt reach (kohm) | 167.7 | 135.9 | 117.5 | 108.3 | 98.3 | 93.7 | 87.8 | 85.0 |
| ss level (mV) | 963, not settled | 543 | 519 | 506 | 492 | 484 | 476 | 470 |
| ss reach (kohm) | | | | | | | | |
| ff level (mV) | 741 | 727 | 714 | 705 | 694 | 688 | 681 | 676 |
| ff reach (kohm) | 65.6 | 58.6 | 53.2 | 49.8 | 45.9 | 44.5 | 42.4 | 40.4 |
| sf level (mV) | 587 | 569 | 556 | 548 | 537 | 531 | 525 | 520 |
| sf reach (kohm) | 210.3 | 176.0 | 149.7 | 133.7 | 115.6 | 106.6 | 98.3 | 92.1 |
| fs level (mV) | 715 | 691 | 673 | 661 | 648 | 641 | 634 | 628 |
| fs reach (kohm) | 197.2 | 149.7 | 129.4 | 119.4 | 108.3 | 101.5 | 96.7 | 93.7 |

The ss entry at code 0 is the bitline of the first weak write after a normal write, read while it was still falling through the leg, and not the level of code 0. Held long enough, code 0 settles at 571.7 mV at ss, just above code 1, in a DC run of one leg on its string outside the repository. The same run puts sf's code 0 5.6 mV below its entry, and every other entry within 1.7 mV of its settled level.

The search runs one weak cell at a time in a full column of 16 cells, with the row's other 15 cells good, and bisects each code's bracket to 3%. The reach falls with the code at every corner that has one. At ss no code has a reach, because at 85 C even 500 kohm holds at every code, while at -20 C the reach at code 6 is 272.5 kohm. An open pull-up still flips at ss with 85 C, from code 0 in a nominal staircase (`signoff sim signoff/keirow.toml wwc_hold --corner ss --at temp=85 --samples 0`, schematic). The leg's pfet raised every reach. At code 6 it went from 63.5 to 87.8 kohm at tt, 26.5 to 42.4 kohm at ff, 87.8 to 98.3 kohm at sf and 67.8 to 96.7 kohm at fs, and at ss from 305.2 kohm to none. The slow read stack puts about 6 fF more gate on each storage node, and with it the reach rose two to ten times against the first cut's cell, so the screen now passes cells with weaker pull-ups than before (doc/failures/weakwrite_reach_rises_with_read_stack.md).

![Weak-write level and reach against code](weakwrite_code.png)

The picture is drawn by `make pictures` from trim/codes.csv and the model's tt flip levels.

### Code rule

At each corner the weakwrite bench's staircase (`wwc_hold`) makes weak writes at codes 0 to 7 in rising order on 30 mismatch samples and reports each sample's highest holding code. A part is trimmed once and then screened anywhere in the range, so the rule judges each code over the corner's whole range. The chosen code is the one with the lowest reach among the codes where every good sample still holds one code higher, at the corner and at its crossings at the other temperature end and the other supply, and every open-pull-up cell flips. Each code's reach is the widest of those at the corner's own temperature and at -20 and 85 C (`make trim-wwc`, scripts/hold_codes.py).

`make trim-wwc` has not been run, so WWC is still the code 6 that the staircase chose at each corner alone. On the present leg, with 30 samples at each of the five corners, the weakest good sample holds to code 7 everywhere and every open-pull-up sample flips from code 0, at ss from code 1. One sample at ss and two at fs lost the open cell's 1 before the weak write, which the march's normal write and read catch. tt with 1.5 V and -20 C, where the pfet lowers the level most after sf, also holds to code 7, with one open cell lost (`signoff sim crossings/keirow_crossings.toml wwc_hold --corner tt,ss,ff,sf,fs,tt_cold_1v5,sf_cold,sf_cold_1v95 --samples 30`, schematic). The records of `make weakwrite-sweep` and `make weakwrite-crossings` (doc/records/weakwrite_sweep.txt, doc/records/weakwrite_crossings.txt) come from the earlier leg, on which every sample held to code 7 at fs, at ff with 1.5 V and 85 C, and at ss with 1.95 V and -20 C.

The staircase judges one good cell a sample in a schematic column with estimated loads. The project row weak_write_array judges the drawn array itself. It runs the whole macro with the extracted array at tt and ss with 1.95 V and -20 C, where the good cells' edge is highest for those processes, at the corner's code. A weak write of zeros goes into every other word of an array that holds ones, and each of the row's two mismatch samples judges the 128 cells of those words, as many in all as the array holds. With the leg's earlier 0.15 um pfet and longer resistor, 7 of 256 good cells flipped at ss and 1 at tt. With the present leg none flips at either, and the lowest storage node of a cell that held is 1309.8 mV at ss and 1318.2 mV at tt (`signoff sim signoff/keirow.toml weakwrite_array --corner ss,tt --at vdd=1.95 --at temp=-20 --samples 2`, extracted array, failure note "Weak write flips good cells of the drawn array at 1.95 V and -20 C").

At sf and -20 C WWC 6 still flips good cells at either supply. On the present leg the weakest of 30 good samples holds only to code 2 at 1.5 V, and 15 of them flip at code 6, while at 1.95 V the weakest holds to code 5 and one flips at code 6 (`signoff sim crossings/keirow_crossings.toml wwc_hold --corner sf_cold,sf_cold_1v95 --samples 30`, schematic). On the earlier leg 22 of 30 flipped at code 6 at both supplies. The leg's pfet takes code 6's level at 1.5 V and -20 C about 42 mV lower (420.8 against 463.3 mV in a DC run of one leg on its string), and yet more good samples hold. We have not separated why. The pfet also raises the leg's resistance, so a good cell lifts its bitline further, which would explain it. Over sf, sf_cold and sf_cold_1v95 code 1 would have a step to spare, but sf with 1.95 V and 85 C was not run, so WWC stays 6 at sf. The string's levels fall in the cold while the good cells' edge rises. A fixed share of VDD from a res_high_po divider on each bitline served every crossing of the range with a code to spare, sf at code 2, but raised the supply current at tt past its limit, so it was not taken (doc/failures/weakwrite_level_against_the_cells_edge.md). At fs with 1.5 V the open-pull-up cell mostly cannot hold a 1 after a normal write, so it is caught by a normal write and read, and the staircase then judges the good cells alone (doc/failures/weakwrite_open_cell_at_fs_1v5.md). On the earlier leg, over fs's range of 30 samples each, at the corner, at 85 C and at 1.5 V at both temperature ends, the weakest good sample held to code 7, 29 and 23 of the open-pull-up samples lost their 1 at 1.5 V with -20 and 85 C, and the rest flipped from code 1, so WWC 6 served fs with a code to spare (`signoff sim crossings/keirow_crossings.toml wwc_hold --corner fs,fs_hot,fs_1v5,fs_hot_1v5 --samples 30`, schematic). The test mode must not be used at sf and -20 C until the level is revised, and it was not run between -20 C and the sf corner's 85 C.

## Trim codes

The codes are chosen per corner by `make trim` and stored in trim/codes.csv, which the benches read. The SAEC columns were last written by `make trim-saec` on the released replica precharge and the resized readout. The level, reach and window columns come from the trim bench on the present leg (`signoff sim signoff/keirow.toml trim_wwc` at the five corners), which is `make trim-wwc` without the staircase. Each level column is the bitline read at the falling clock of the staircase's weak write at that code, in rising code order, so code 0 is read in the first weak write after a normal write. Where the leg is slow that bitline has not settled, and ss's level0_mv is such a reading (Level and reach against code, above). The hold columns and WWC come from the staircase of the design before the write window, which was not rerun through `make trim-wwc`. The staircase's 30 samples at the five corners on the present leg are under Code rule above. The window moved the write pulse's start two stages later, which shortens a weak write and leaves a good cell no nearer to flipping, and the weakwrite bench's 30 samples at every corner in the sign-off run judge the weak_write row at that code.

| corner | SAEC | worst read margin at the code (mV) | WWC | weakest good sample holds to | weak-write window (mV) |
|---|---|---|---|---|---|
| tt | 0 | 125.3 | 6 | 7 | 709.4 or more |
| ss | 0 | 120.3 | 6 | 7 | 458.5 or more |
| ff | 0 | 127.7 | 6 | 7 | 1425.7 or more |
| sf | 0 | 144.2 | 6 | 7 | 883.1 or more |
| fs | 1 | 121.1 | 6 | 7 | 686.0 or more |

A part is trimmed once and then runs across the whole temperature range, so the SAEC search takes each code at the corner's own temperature and at -20 and 85 C, and judges it by the worst of them. The read margin is the bitline differential at sense enable less the sense amplifier's trip, on the nominal cells. The search takes the shortest code whose margin reaches 120 mV with the latch outputs split by 80% of VDD within 0.5 ns of sense enable. The margin is lowest at 85 C at every corner. Code 0 falls short only at fs, so at the other four corners the trim can only slow a read. Before the released replica precharge and the resized readout, code 0 fell short at tt, ss and fs. The weak-write window is the span of bitline level over which a good cell holds while an open-pull-up cell flips. In the trim search the good cell held at every corner even with the level forced to VDD, so each window is a lower bound. The model bench's run of the same kind flipped it at sf (Flip level, above), and the two runs have not been set side by side.

Access time against SAEC, from `make saec-sweep` with the extracted array and a 20 ps maximum step (doc/records/saec_sweep.txt), at the corner's own temperature. It was run on the drawn replica row and column, with the access run's two reads back to back.

| SAEC | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.5 V, -20 C (ns) | 2.192 | 2.197 | 2.207 | 2.213 | 2.220 | 2.228 | 2.234 | 2.239 |
| ff, 1.95 V, 85 C (ns) | 0.996 | 1.001 | 1.004 | 1.009 | 1.016 | 1.020 | 1.023 | 1.027 |

A step adds 3 to 10 ps to access, and the whole range 47 ps at ss and 31 ps at ff. The table is that of the replica with 16 stacks and PCHB's precharge. `make saec-sweep` was started again on the present design and stopped after ss's codes 0 to 2 and ff's code 0, to leave the machine to the CI run, and it gave 2.471, 2.479 and 2.487 ns at ss and 1.091 ns at ff. The whole sweep has not been rerun.

## Self-test controller

keirow_bist (rtl/keirow_bist.sv) runs March C- over the 16 words and then the weak-write pass in both polarities, and reports pass and the first failing address. It drives RE, RA, WE, WA, DIN and TE from registers, one edge before the macro samples them, and compares DOUT two edges after it sets a read. The tester gives the macro WWC and SAEC at the corner's codes on their own pins. doc/controller.md has the compare pipeline and the bench.

| pin | direction | meaning |
|---|---|---|
| clk | input | the macro's clock |
| rst_n | input | asynchronous reset, active low, released on the clock |
| start | input | starts a test at the next rising edge, ignored while one runs |
| dout[15:0] | input | the macro's DOUT |
| re, ra[3:0], we, wa[3:0], din[15:0], te | output | to RE, RA, WE, WA, DIN and TE |
| done | output | the test has finished, held until the next start or reset |
| pass | output | no mismatch so far |
| fail_addr[3:0] | output | the address of the first mismatch, 0 while pass is high |

| step | addresses | each cycle | cycles |
|---|---|---|---|
| M0 | 0 to 15 | write 0 | 16 |
| M1, M2 | 0 to 15 | read and expect 0, write 1, then read and expect 1, write 0 | 32 |
| M3, M4 | 15 to 0 | the same as M1 and M2, descending | 32 |
| M5 | 0 to 15 | read, expect 0 | 16 |
| W0 | 0 to 15 | write background 0 | 16 |
| W1 | none | idle, te rises in the second cycle | 2 |
| W2 | 0 to 15 | weak write of 1, te high | 16 |
| W2a | none | idle, te held high | 1 |
| W3 | 0 to 15 | te low, read, expect 0 | 16 |
| W4 to W7 | | W0 to W3 with background 1 and a weak write of 0 | 51 |

done rises at cycle 200 after start, when the last read has been compared. Each word is read 7 times and written 9 times.

The controller's bench runs it against the real-number model in Icarus with the committed tt parameters, clean, with stuck bits and with a cell weak on either side, and once with a reset in W2 while te is high followed by a restart. It found every fault at its address and the right cycle, and no output stays unknown after reset (bist_bench and bist_reset under Characteristics).

The controller is hardened by flow/run.sh through the kit's stock OpenROAD flow for sky130_fd_sc_hd at 50 MHz, repaired and timed at ss -40 C 1.40 V and ff -40 C 1.95 V with the macro's setup, hold and DOUT delay as port budgets (doc/flow.md). From `signoff sim signoff/keirow.toml flow --corner tt` on the routed layout with extracted parasitics and a 5% derate:

| figure | slow | fast |
|---|---|---|
| worst setup slack | 9.381 ns | 13.943 ns |
| worst hold slack | 0.275 ns | 0.101 ns |

| figure | value |
|---|---|
| standard-cell area, taps and fill excluded | 2317 um2 |
| core area | 4474 um2 |
| detailed router's violations, and markers of the kit's KLayout DRC | 0 and 0 |

## Array

The array is drawn by layout/array.py with klayout.db and checked by signoff/array.toml, which passes DRC in the kit's KLayout deck and in Magic's full rules and matches cells/array.spice in LVS. Each read stack lies along the row, from its bitline contact through the 2 um storage-gated device and the read-wordline device to a VGND contact in the middle of the cell. Rows are mirrored, so each pair of rows shares one VGND rail and its read contacts, and each row shares its VSS rail and supply contacts with the next pair. The VGND rails are joined to metal-1 spines at both array edges. Above the last row lie the replica row, whose read wordline is the replica wordline and whose stacks are tied off, and a dummy row with its storage gates and read wordline tied low. A replica column stands 0.8 um past the last column, with its RBL track as the replica bitline and a metal-3 strap bringing the replica wordline down to its cells. Wordlines run on metal 2 and bitlines on metal 1, with a VSS track between each write bitline and its read bitline. The well is split into one piece a pair of rows, with an n-tap in every cell and a substrate tap on every column edge every two rows.

| | size (um) | area (um2) | area a bit (um2) |
|---|---|---|---|
| bitcell | 6.14 by 2.14 | 13.14 | 13.14 |
| array with tap rows, spines, port ends and the replica row, dummy row and replica column | 109.98 by 41.72 | 4588 | 17.92 |

The standard-cell bit that it replaces, the kit's sky130_fd_sc_hd__dlxtp_1 latch (5.52 by 2.72 um) with an ebufn_1 read driver (3.68 by 2.72 um), takes 25.0 um2 before routing, so our bit takes 0.53 of that, or 0.72 of it with the array's edges and the replica. The plan asked for about 12 um2 a cell, and the long read device costs the difference. The sizes come from `python3 layout/array.py`, the array's area from `signoff run signoff/array.toml`, and the standard cells' from the kit's LEF.

The extraction replaces the plan's estimated wire loads. The figures are each net's total capacitance with coupling, read by `python3 scripts/array_loads.py` from the extraction that `make readwrite-sweep` made.

| net | extracted (fF) | estimate it replaces (fF) |
|---|---|---|
| RBL, RBLB | 10.45 to 10.50 | 10 |
| WBL, WBLB | 9.17 to 9.71 | 10 |
| RWL | 27.11 | 15 |
| WWL | 25.51 to 25.54 | 15 |
| RWLR, replica wordline | 39.66 | 15 |
| RBLR, replica bitline | 9.48 | 10 |

The array's own row read_bitline_fall holds the fall of RBL0, from half swing of RWL0 to half VDD, to at most 0.6 ns. With the slow read stack it takes 0.796 ns at fs to 1.440 ns at ss on the extracted array, so the row stands unmet in signoff/pending (doc/failures/read_bitline_fall_slow_stack.md).

![Bitcell](bitcell.png)

![Corner of the array](array_corner.png)

The two pictures are drawn by `make pictures` from the built GDS.

## Open items

These stand in signoff/pending as this datasheet is written. CI prints the list at the end of every run.

| item | what is open |
|---|---|
| read_bitline_fall of the drawn array | RBL0 falls in 0.786 to 1.424 ns on the extracted array against at most 0.6 ns, because the 2 um storage-gated read device that keeps SAEC live draws about a tenth of the first cut's read current |
| the weak-write screen at sf and -20 C | WWC 6 flips 15 of 30 good samples at 1.5 V and one at 1.95 V, and code 1 would serve the three sf runs made, but sf with 1.95 V and 85 C has not been run |
| the weak-write screen at fs and 1.5 V | the open-pull-up cell holds no 1 there, so the bench cannot judge the good cells' hold code |
| the weak-write reach | 87.8 kohm at tt at code 6 against 10.5 kohm before the slow read stack and 63.5 kohm before the leg's pfet, none at ss, where even 500 kohm holds at 85 C, and WWC sits one below the end of the string at every corner until the level follows the cells' edge |
| supply current against our aim | 278.03 uA at tt in the CI run of 1201e42, against the 265 uA that would leave room for a weak-write level that follows the cells, after four recorded attempts |
| CI time | 92.0 minutes on eight cores of the development machine in the CI run of 10cda05, inside CI's 120 but against our aim of 30 minutes (CPU time in the README) |
