# keirow

keirow is a 256-bit register file with one read port and one write port, built on SKY130 from nfet_01v8, pfet_01v8 and res_high_po. It is one column-group tile of the line buffer in an image-sensor readout chip. In every cycle of a 50 MHz clock the column ADCs write one 16-bit word while an earlier word is read out.

The bitcell is a read-disturb-free differential 10T cell. Its 6T core has write-access devices upsized against the pull-up, and two read stacks hang on the storage nodes, each a storage-gated nfet in series with its own read-wordline nfet whose source sits on a separate VGND rail. Sense enable is timed by a replica row and column with a 3-bit delay trim (SAEC). A weak-write test mode (TE, with a 3-bit level code WWC) lets a production tester screen cells with poor stability.

## Block diagram

```
 CLK RE RA[3:0]                                               SAEC[2:0]
 WE WA[3:0] DIN[15:0]                                             |
      |                                                           v
 +----v----+  RWLEN, PCHB                          +-----------------------+
 | control |-------------------------------------->| replica row, column,  |
 |         |<--------------------------- SE -------| detector, SAEC delay  |
 +----+----+                                       +-----------+-----------+
      | RAL, WAQ, RWLEN, WWLEN                                 | SE
 +----v----+  RWL[15:0]  +---------------------+  RBL, RBLB  +-v---------+
 | decoder |------------>| array, 16 x 16 10T  |------------>| readout   |--> DOUT[15:0]
 |         |  WWL[15:0]  | cells on VGND       |             | x16       |
 +---------+------------>+---------------------+             +-----------+
                                    ^ WBL, WBLB
 TE WWC[2:0]   +------------+ WLEV  |
 ------------->| tap_string |------>+-- write_driver x16 <-- DQ[15:0], WEN, WIN from control
               +------------+
```

One block is one file under cells/, and cells/keirow.spice joins them. The array is also drawn, by layout/array.py, and the pattern and access runs simulate its extraction.

| block | file | contents |
|---|---|---|
| bitcell | cells/bitcell.spice | the 10T cell |
| array | cells/array.spice, layout/array.py | 16 by 16 bitcells with the replica row, a dummy row and the replica column (netlist made by scripts/array_netlist.py), and their layout drawn with klayout.db |
| decoder | cells/decoder.spice | static NAND 4-to-16 read and write decoders with their wordline drivers |
| readout | cells/readout.spice | read-bitline precharge, StrongARM latch sense amplifier, output latch and DOUT driver |
| write_driver | cells/write_driver.spice | write-bitline drivers and the weak-write leg |
| tap_string | cells/tap_string.spice | the TE-switched res_high_po string that sets the weak-write level |
| replica | cells/replica.spice | replica wordline driver, replica bitline precharge, detector, SAEC delay, sense-enable driver and output latch clock |
| control | cells/control.spice | clock buffers, input latches and flip-flops, precharge and wordline enables, write pulse and write window |

Three more parts sit beside the circuits.

| part | files | contents |
|---|---|---|
| model | model/keirow.sv, model/keirow_params.svh | the real-number SystemVerilog model of the macro, with its parameters at tt written by the model bench |
| controller | rtl/keirow_bist.sv, tb/ | the March C- and weak-write self-test controller and its Icarus benches |
| flow | flow/ | the controller's configuration, SDC and script for the stock OpenROAD flow |

## Results

The figures below come from one run of `.ci/run` in a fresh clone of commit 10cda05 with an empty HOME on eight cores of this machine, with a copy of the shared folder beside it and nothing else running. It exited 0 after 92.0 minutes. signoff/keirow.toml ended SIGNOFF PASS, with all 21 rows passed in 4499 s and its three planted faults caught in 920 s. Every figure equals that of the same rows in the run of 1201e42, which the other documents cite. signoff/array.toml ended SIGNOFF OPEN, with read_bitline_fall unmet and listed in signoff/pending. Every other row's figure lay within its limit, and so did the stretch row standby_leakage's. The pattern, access, model and weak_write_array runs take the array with its replica row and column from its capacitance-only extraction. The sense bench simulates the schematic of its blocks with the drawn column's, row's and replica's wire capacitances from that extraction, and the other benches simulate the schematic of the blocks that they list. The model bench compares the real-number model in Icarus with a transistor access run, the bist bench runs the controller against the model in Icarus, and the flow bench times the routed controller in OpenROAD. The locked rows and their limits are in signoff/keirow.limits.toml. Rows with samples give the worst corner's mean less 3 sigma of 30 mismatch samples.

| row | limit | figure | corners |
|---|---|---|---|
| pattern_typical | 0 wrong bits | 0, extracted array | tt |
| pattern | 0 wrong bits | 0 at every corner, extracted array | all five |
| access | at most 5 ns | 2.471 ns worst (ss, -20 C), 1.011 ns best (ff, -20 C), extracted array | all five at -20 C and 85 C |
| read_margin | at least 30 mV | 67.07 mV worst (ff), schematic with extracted loads, the write pair moving against the read | all five |
| hold_snm | at least 150 mV | 502.8 mV worst (sf at 1.5 V), schematic | all five |
| read_snm | at least 95% | 100% at every corner, schematic | all five |
| weak_write | 0 cells | 0 in all 150 samples, schematic | all five |
| supply_current | at most 300 uA | 278.03 uA, extracted array | tt |
| standby_leakage (stretch) | at most 2 uA | 1.1171 uA, schematic with the replica rows and column | ff, 85 C, VGND at 100 mV |
| dout_hold (project) | 0 wrong bits | 0 at every corner, extracted array | all five |
| replica_bitline_peak (project) | at most 300 mV | 192.1 mV worst (ff, 85 C), extracted array | all five at -20 C and 85 C |
| read_bitline_peak (project) | at most 300 mV | 159.1 mV worst (ff, 85 C), extracted array | all five at -20 C and 85 C |
| weak_write_pulse (project) | at least 2.5 ns | 2.638 ns worst (fs), schematic | all five |
| write_margin (project) | at least 1 ns | 2.529 ns worst (fs), schematic | all five |
| weak_write_array (project) | 0 cells | 0 of 256 good cells at each corner, in two samples of 128, extracted array | tt and ss at 1.95 V and -20 C |
| read_bitline_fall (signoff/array.toml) | at most 0.6 ns | 1.424 ns worst (ss), 0.786 ns best (fs), extracted array, unmet | all five |
| model_agreement | at most 15% | 0.736% worst (sf), model against the extracted array | all five |
| model_differential (project) | at most 15% | 4.119% worst (ff), model against its schematic block deck | all five |
| bist_bench | 0 wrong checks | 0, controller on the model | tt, run once |
| bist_reset | 0 unknown outputs | 0, controller | tt, run once |
| flow_setup_slack | at least 0 | 9.381 ns, worst of ss -40 C 1.40 V and ff -40 C 1.95 V with 5% derate, routed layout | tt, run once |
| flow_hold_slack | at least 0 | 0.101 ns, same | tt, run once |
| flow_drc | 0 violations | 0, router and the kit's KLayout deck on the routed layout | tt, run once |

The supply current fell from 294.42 uA in the CI run of 7b86a93 to 278.03 uA, which leaves about 22 uA under the limit, against the 35 uA that we aim for (doc/failures/supply_current_near_limit.md and the datasheet's energy section). Access grew by about 0.27 ns at ss, from the smaller LCLK driver and output latches and the later wordline rise behind the stronger end of the read. The read margin's worst corner is still ff, at 67.07 mV against 55.6 mV in the CI run of 78a3760, before the write pulse chain was reverted. The leakage run had hung in the CI run of 71c8b25. Its supply ramp stalled ngspice with the 2 um read devices, and it now starts at full supply (doc/failures/leakage_ramp_stalls_with_long_read_device.md).

### Read path before and after

To make SAEC matter, each read stack's storage-gated device is now 0.42/2 um, which cuts the read current by about ten times, and LCLK is split off SE. The replica first had 32 stacks of the same sizes, all on. Its bitline then crossed within 90 ps of the far wordline, so the gates after it set the timing and the margin at 85 C fell to about half that at -20 C (doc/failures/read_margin_fs_hot.md). Now 20 of its 32 stacks are on, and the SAEC search judges each code at -20 and 85 C as well as at the corner's own temperature. It chooses code 0 at tt, ff and sf and code 2 at ss and fs, 85 C limits every corner, and code 0 misses the 120 mV target at ss and fs. The replica has since been drawn with the array, and the codes have moved (Replica drawn with the array, below).

| figure at tt | first cut | shortened replica path | slow read stack | replica with 20 stacks on | write window, drawn replica | run |
|---|---|---|---|---|---|---|
| access, -20 C | 1.410 ns | 1.090 ns | 1.183 ns | 1.202 ns | 1.204 ns | first cut: its sign-off run, schematic with estimated wire loads, 50 ps step. The others: the CI runs of d6ba625, 71c8b25, 0701f85 and bb24231, extracted array, 20 ps step |
| supply current | 270.6 uA | 267.96 uA | 257.46 uA | 251.55 uA | 294.42 uA | the same runs at a 0.2 ns step, the fourth from the CI run of 9150e99. The CI runs of 0701f85 and bb24231 run at 0.4 ns with bypass, and 0701f85 gave 255.08 uA |

The access runs of 9150e99 and 0701f85 make their two reads back to back, where the earlier runs left a cycle without a read between them.

### Replica drawn with the array

The replica row and a replica column are now drawn with the array from the bitcell. The replica wordline carries a real row's read gates and wire and then the column's strap and gates, and the replica bitline is the column's RBL track, with all 16 cells discharging it. The sense bench and the SAEC search take both wordlines, the read column and the replica's nets from the extraction. Drawn at first with a driver scaled to its load, the replica left code 0 meeting the SAEC target at every corner, so its driver is now 2.25 times a read row's and the detector's pfet is wider (doc/failures/saec_trim_dead_after_replica_drawn.md). `make trim-saec` then chose these codes. The times are from the nominal sense bench at each corner's own temperature and code, from the far wordline's crossing of half VDD to SE's. Before is the schematic replica of 7339955 with the 15 fF wordline estimate, and after is this design on the extracted array.

| corner | SAEC before | SAEC after | wordline to SE before (ns) | wordline to SE after (ns) | replica wordline lead after (ps) |
|---|---|---|---|---|---|
| tt | 0 | 1 | 0.329 | 0.304 | 31 |
| ss | 2 | 2 | 0.604 | 0.537 | 59 |
| ff | 0 | 0 | 0.258 | 0.231 | 24 |
| sf | 0 | 0 | 0.475 | 0.433 | 40 |
| fs | 2 | 2 | 0.286 | 0.256 | 26 |

Code 0 now falls short of the 120 mV target at tt, ss and fs, and no corner needs code 7.

### Replica bitline held at the wordline's rise

The replica bitline used to rise far above VDD at every read. All 16 cells of the replica column discharged it, and as the replica wordline rose each stack's 2 um storage-gated device shed channel charge onto it while its stack node fell, with PCHB's precharge already off. The access bench at tt on the extracted array put it 712 mV above VDD at -20 C and 802 mV at 85 C on commit 2f7246b (doc/failures/replica_bitline_kicked_above_vdd.md). Fewer stacks alone kept it down but slowed the replica so much that reads swung about 490 mV at SE.

The replica's precharge is now released by the replica's own gate, PCHB and (RWLR or SE), so it stays on while the replica wordline rises and returns the shed charge to VDD, and SE holds it off for the rest of the high phase. It is 5.04 um wide, and twelve of the column's 16 cells discharge the bitline. The access bench prints each read's highest rise above VDD of the replica bitline and of the far column's read pair, and the project rows replica_bitline_peak and read_bitline_peak hold both to 300 mV at every corner and both temperature ends. `make trim-saec` on this design and the resized readout chose code 0 at tt, ss, ff and sf and code 1 at fs, so code 0 now falls short only at fs. The picture shows a read at tt on the extracted array, from the access bench's run at -20 C before CI (`make pictures`).

![Read path at tt](doc/read_path_tt.png)

### Reads while writing

A normal write now drives its bitlines only inside a write window, WIN, which control opens at the falling clock and closes after the write wordline has fallen. Both write bitlines of every column stand at VDD through the high phase, so a read no longer sees the write pair swing (doc/failures/write_pair_moves_during_read.md). The sense bench behind read_margin moves its column's write pair against the read at the read edge, through control and a write driver, and on the old circuit it gave -15.7 mV at tt and -16.4 mV at sf with 30 samples.

`make readwrite-sweep` reads words of all ones and all zeros on the extracted array while another word is written with the same or the inverse data, and prints the differential at SE in all 16 columns (doc/records/readwrite_sweep.txt, with its table in doc/datasheet.md). A column's differential moves by at most 12.0 mV between equal and opposite data, at sf, and by 4.8 to 7.8 mV at the other corners, against the 20 mV that we allow. The least differential of any read is 115.8 mV, at ff. These come from its rerun on the released replica precharge and the retrimmed codes. On the old circuit the same run at tt gave 49.0 mV with opposite data against 245.3 mV with equal data.

The first read after power-up returns the stored word. The run powers up with CLK low, reads in its first cycle while writing the inverse data, and read all 16 bits right at every corner, where the old circuit read all 16 wrong at ss. WIN needs the falling clock and the end of the write pulse's chain, so it stays closed through the first high phase. The rule for a user is the one for every read, that the stored word must have been written, and cells that were never written power up at random.

### Array

The bitcell is 6.14 by 2.14 um (13.14 um2), against about 12 um2 in the plan, because its read stacks lie along the row to hold the 2 um storage-gated device. The array with its tap rows, spines, replica row, dummy row and replica column is 109.98 by 41.72 um, or 17.92 um2 a bit. The standard-cell bit that it replaces, a sky130_fd_sc_hd__dlxtp_1 latch with an ebufn_1 read driver, takes 25.0 um2 before routing. The extracted read bitlines carry 10.5 fF and the write bitlines 9.2 to 9.7 fF against the plan's estimate of 10 fF, and the wordlines 25.5 to 27.1 fF against 15 fF. The replica wordline carries 39.7 fF and the replica bitline 9.5 fF. doc/datasheet.md has the figures with their runs and the layout pictures.

signoff/array.toml checks the drawn array on its own: DRC in the kit's KLayout deck and in Magic's full rules, LVS against cells/array.spice, and the read bitline's fall on the extracted array at every corner. Its row read_bitline_fall was set for the first cut's read stack, and with the slow stack it is missed at every corner, so it stands in signoff/pending.

### Self-test controller

keirow_bist routes through the kit's stock OpenROAD flow for sky130_fd_sc_hd at 50 MHz with no violation (`signoff sim signoff/keirow.toml flow --corner tt`, doc/flow.md). It takes 2317 um2 of standard cells, taps and fill excluded, in a core of 4474 um2. Timed on the routed layout with its OpenRCX parasitics and a 5% derate, its worst slacks are these.

| corner | worst setup slack | worst hold slack |
|---|---|---|
| slow, ss -40 C 1.40 V | 9.381 ns | 0.275 ns |
| fast, ff -40 C 1.95 V | 13.943 ns | 0.101 ns |

The worst setup-type slack is the recovery from rst_n behind the delay cell that the flow adds for its removal check, and the worst hold slack is on we at the fast corner. Both corners share the platform's single nominal RC rule set, so only the derate covers RC spread.

### Crossings

`make crossings` runs the shortest bench of each block once at six crossings beyond the sign-off corners, on the nominal cells, and records them in doc/records/crossings.txt. Its last run was made after the change to 20 replica stacks, before the write window and the drawn replica, and it has not been rerun on this design. Access stays at or under 2.216 ns, hold and read SNM hold, and every write margin is at least 3.3 ns. The nominal read margin is lowest at ff with 1.5 V and 85 C (133.8 mV). At fs with 85 C it is 124.2 mV, and a 30-sample run there gives 78.6 mV as mean less 3 sigma against the 30 mV limit. Before the replica change that run gave 14.1 mV. At sf with -20 C the sf code still flips good cells, 15 of 30 samples at 1.5 V and one at 1.95 V on the present leg (`signoff sim crossings/keirow_crossings.toml wwc_hold --corner sf_cold,sf_cold_1v95 --samples 30`), and that case stands in signoff/pending. At ss with 1.95 V and -20 C every good sample of the staircase held to code 7 on the earlier leg (`make weakwrite-crossings`, doc/records/weakwrite_crossings.txt), yet the drawn array flipped good cells there, which the project row weak_write_array now covers (failure note "Weak write flips good cells of the drawn array at 1.95 V and -20 C").

### Convergence in time step

`make step-convergence` runs access and the pattern's supply current at tt at the CI setting and at finer maximum steps (doc/records/step_convergence.txt). It was rerun on the present design, with the access run's reads back to back. Access at the 20 ps step that CI uses lies 0.51% from a 5 ps run. The supply current at CI's 0.4 ns step with bypass is 255.08 uA, 0.69% from 253.33 uA at 0.05 ns without bypass, and at 0.2 ns without bypass it lies 0.70% below.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs every bench of each configuration in signoff/ at the corners and mismatch samples of its limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. A configuration whose failures all stand in signoff/pending ends SIGNOFF OPEN. signoff/keirow.toml now meets every row, while signoff/array.toml stays open on read_bitline_fall.

| configuration | kind | what it holds |
|---|---|---|
| signoff/keirow.toml | models | the locked rows of the specification on the whole macro and its blocks, and the project rows dout_hold, replica_bitline_peak, read_bitline_peak, model_differential, weak_write_pulse, write_margin and weak_write_array |
| signoff/array.toml | analog | DRC, LVS and extraction of the drawn array, and its row read_bitline_fall |

Four planted faults are run by the sign-off, each a patch on a copy of the project.

| fault | slip | must fail |
|---|---|---|
| read_device_on_storage_node | the read-wordline device of one read stack has its drain on Q | read_snm |
| vgnd_strap_missing | the layout script skips one VGND strap | the array's LVS |
| output_latch_on_falling_clock | the readouts' output latches take an inverted CLK in place of LCLK | model_agreement |
| march_skips_last_word | the controller's March address counter stops at 14 | bist_bench |

The model, the controller and the flow are judged in signoff/keirow.toml by three command benches. The model bench measures the model's parameters on transistors at each corner, runs the model in Icarus and compares its access with a transistor access run at the same corner and SAEC code (doc/model.md). The bist bench runs the controller against the model in Icarus with no corners. The flow bench runs flow/run.sh and times the routed controller at the kit's slow and fast corners (doc/flow.md).

### Release run

`signoff run --release` holds every row to its bar with nothing allowed open. We ran it once on each configuration, in a fresh clone of commit 5a56d70 with three runs at a time. That commit has every part of this release but the model's wordline-rise term and the documents after it, so its model_agreement figure is the older 10.39% at fs.

| configuration | verdict | what it still lists |
|---|---|---|
| signoff/array.toml | SIGNOFF FAIL | read_bitline_fall, 1.424 ns at ss against at most 0.6 ns, unmet at every corner |
| signoff/keirow.toml | SIGNOFF PASS | nothing. All 17 rows were met and the three planted faults of this configuration were caught |

The keirow configuration's rows took 4355 s and its faults 1265 s of that run. The project's own open items, the weak-write crossing at sf, the CI time and now the supply current's room against our aim, are no rows of the sign-off, so the release run does not list them. They stay in signoff/pending.

## Running

Two commands do all the set-up on a fresh machine with the design tools.

| command | what it does |
|---|---|
| `make pattern` | the main job: the specification's 33-cycle pattern and one cycle without a read at tt on the whole macro, then doc/pattern_tt.png (DOUT against the expected words) |
| `make test` | the layout, the unit tests, then `signoff run` on each configuration in signoff/ and the open items |

More targets run outside CI and record their results.

| command | what it does |
|---|---|
| `make trim` | searches SAEC and the weak-write reach on transistors at every corner, then picks WWC from 30 staircase samples at each corner and at its crossings in WEAK_CROSSINGS, and writes trim/codes.csv |
| `make trim-saec` | the SAEC part of `make trim` alone |
| `make saec-sweep` | access time at all eight SAEC codes at ss and ff, recorded in doc/records/saec_sweep.txt |
| `make weakwrite-sweep` | 30 samples at all eight weak-write codes at fs and at the ff, 1.5 V, 85 C crossing, recorded in doc/records/weakwrite_sweep.txt |
| `make crossings` | each block's shortest bench at the crossings, recorded in doc/records/crossings.txt |
| `make wwc-range` | the weak-write staircase with 30 samples at every corner and at the 16 crossings of WEAK_CROSSINGS, the range over which one code serves, in one run folder that `make trim-wwc` and `make weakwrite-crossings` read |
| `make weakwrite-crossings` | the hold codes of `make wwc-range` at every corner and crossing, recorded in doc/records/weakwrite_crossings.txt |
| `make step-convergence` | access and supply current at tt against the time step, recorded in doc/records/step_convergence.txt |
| `make readwrite-sweep` | the differential at SE in all 16 columns of the extracted array, with the written data equal and opposite to the data read, and the first read after power-up, at every corner, recorded in doc/records/readwrite_sweep.txt |
| `make timing` | setup and hold of each input group, TE against a weak write, the shortest clock period and the shortest low phase, at ss and ff on the extracted array, recorded in doc/records/timing.txt |
| `make timing-low-phase` | the shortest low phase alone at ss and ff, recorded in doc/records/timing_low_phase.txt |
| `make weak-then-read` | a read in the cycle after a weak write beside the same read after an idle cycle, at tt on the extracted array, recorded in doc/records/weak_then_read.txt |
| `make clock-stop` | a read, CLK held low for 10 us and a read after it, at ff on the extracted array, recorded in doc/records/clock_stop.txt |
| `make model-codes` | the model against transistors at all eight SAEC codes, and its weak write against the staircase at all eight WWC codes, at tt, recorded in doc/records/model_codes.txt |
| `make flow` | the controller through the stock OpenROAD flow, into build/flow |
| `make weakwrite-marginal` | one weak write at tt's code on a cell 2% weaker and one 2% stronger than the reach, with the picture of how each is decided, recorded in doc/records/weakwrite_marginal.txt |
| `make energy` | the energy of a cycle with a read, a write, both and the clock alone, by block, and each block's share of the pattern, at tt on the extracted array, in about 21 CPU-minutes, recorded in doc/records/energy.txt |
| `make pictures` | the layout pictures, the datasheet's curves and the read path at tt in doc/ |

`make trim` wrote the WWC and hold columns of the present trim/codes.csv before the write window. On the drawn replica and the write window, `make trim-saec` rewrote its SAEC columns in about a minute, and the trim bench alone (`signoff sim signoff/keirow.toml trim --corner tt,ss,ff,sf,fs --samples 0 -j 3`) rewrote the SAEC, level and reach columns in 20.6 minutes and 82 CPU-minutes. The staircase that picks WWC was not rerun. The commands of `make trim` were run in two shells at up to four runs at a time, which took 59 minutes and about 200 CPU-minutes. Run as the Makefile has it, with two runs at a time, the same runs add up to about 110 minutes.

The plot below is drawn by scripts/plot_pattern.py from the tt pattern run of the CI run above, on the extracted array. `make pattern` draws it again from its own run.

![Pattern at tt](doc/pattern_tt.png)

## CPU time

From the run folders of the CI run of 1201e42 on eight cores by `python3 scripts/run_times.py build/signoff/keirow/spec`. Every run is single-threaded, and the times are each run's wall time, including any wait for its share of memory. The planted faults' runs are not in the table.

| bench | runs | each, mean (min) | longest (min) | total (min) |
|---|---|---|---|---|
| access | 10 | 7.31 | 7.75 | 73.1 |
| bist | 1 | 0.01 | 0.01 | 0.0 |
| flow | 1 | 2.38 | 2.38 | 2.4 |
| leakage | 1 | 0.49 | 0.49 | 0.5 |
| model | 5 | 8.75 | 13.48 | 43.8 |
| pattern | 5 | 20.94 | 43.21 | 104.7 |
| sense | 150 | 0.49 | 0.81 | 73.1 |
| snm | 155 | 0.02 | 0.03 | 3.8 |
| weakwrite | 150 | 0.50 | 0.65 | 75.7 |
| weakwrite_array | 4 | 15.49 | 19.08 | 62.0 |
| all | 482 | | | 438.9 |

| run | cores | wall time (min) | CPU time (min) |
|---|---|---|---|
| 68ea14a on this machine, two runs at a time | 2 | 123.0 | 227.3 |
| 08042ee on this machine, four runs at a time | 8 | 74.8 | 235.0 |
| 65219f3 on CI's machine | 2 | 66.1, failed | not printed |
| f16f0f5 on CI's machine | 2 | 66.6 | not printed |
| 7b86a93 on this machine, four runs at a time | 8 | 91.9 | 237.0 |
| 78a3760 on this machine, five runs at a time | 8 | rows 88, faults not finished | rows 414.8 |
| e7edf19 in CI | not printed | 90.8 | not printed |
| 1201e42 on this machine, five runs at a time | 8 | rows 94.8, faults not finished | rows 438.9 |
| 1201e42 in CI | not printed | over 120, stopped by CI's limit | not printed |
| 10cda05 on this machine, twelve runs at a time | 8 | 92.0, rows 75.0, faults 15.3 | rows 696.4 slot-minutes, waits included |

The weak_write_array row's four whole-macro runs added 62 minutes of run time, and in that run they started last, after the model runs. CI stopped the run of 1201e42 at its 120-minute limit while the planted faults were rerunning. Its spec check had passed, and on this machine the same rows took 94.8 minutes.

The timing of that run shows where the time goes. A whole-macro run reserves 19 of the machine's 86 memory units, so only four run at once, and with five runs at a time the fifth waited. The pattern run at sf shows 43 minutes, of which it waited 15. Four runs held all the memory for most of the first 37 minutes while four cores stood idle, and the 455 sense, SNM and weak-write samples only ran after the access runs. `make test` now starts half again as many runs as there are cores. A whole-macro run that waits for memory then holds a slot without a core, and the small samples take the idle cores beside the four whole-macro runs. The pattern, access and model benches may now take 90 minutes, since their time-out also counts the wait for memory, and at 45 minutes the pattern run at sf had come within two minutes of it. With these two changes the CI run of 10cda05 took 92.0 minutes in all, its rows 75.0 against 94.8, and its faults 15.3. A second run, of 49e938a, took its rows 88.8 minutes with the same figures, because a waiting run takes memory whenever units free up and the whole-macro runs started in another order. Its folder times include long waits for memory in twelve slots, so the table above keeps the run of 1201e42. The wall time is still over our aim of 30 minutes on eight cores, so ci_time stays in signoff/pending.

Earlier changes shortened the runs themselves.

- The leakage run starts at full supply and takes 16 s, where it hung for 30 minutes.
- The access run makes its two reads back to back, 50 ns in place of 70 ns. The check that DOUT holds through a cycle without a read moved to one cycle after the pattern's final read, as the project row dout_hold.
- The weak-write run sets ngspice's bypass, which skips devices whose voltages have not moved. On a copy of one tt run of an earlier CI, run alone, it cut the analysis from 25.1 to 15.2 s, and at tt and ss it moved no printed figure by more than 1 ps or 0.1 mV.
- The pattern runs at a 0.4 ns step with bypass, in about 30% less time. Its supply current at tt lies within 1% of a 0.05 ns run without bypass (Convergence in time step above).

Bypass in the sense run was tried and not kept, since it saved about a tenth of the run and moved the bitline differential by 2 mV.

What is left is mostly fixed cost. A whole-macro run spends about 73 s reading and expanding the kit's device models before its transient starts (27.6 s parsing and 44.9 s of subcircuit and parameter expansion in a tt access run), since every kit device carries its own model copy. With mismatch on every device, as in the weak_write_array runs, the expansion takes 10 to 12 minutes and parsing about 3, and the time grows about as the square of the deck's size, so those runs gain nothing from a longer step (doc/failures/ci_over_time_limit.md). Each whole-macro run holds 4 to 5 GB, and every ngspice run reserves its share of the machine's memory before it starts, from the kit devices in its deck (doc/failures/parallel_runs_out_of_memory.md).

## General checks with nothing to act on

The specification asks every design for some checks that have no subject in keirow. We list them here with the nearest case that we do show.

| check | why it has nothing to act on | nearest case shown |
|---|---|---|
| stability of each feedback amplifier | the macro holds no amplifier in a feedback loop. The sense amplifier is a clocked StrongARM latch that regenerates once a cycle, and the detector, drivers and latches are logic gates | the latch's resolution time at every corner, in the sense bench (read_margin) |
| start-up of each self-biased block | no block biases itself. The tap string is a res_high_po divider across VDD, switched on by TE, and WLEV follows it | WLEV settling after TE rises, within 11.2 ns at every corner and code (`tap_settle` of benches/weakwrite.py, outside signoff, schematic) |
| noise from .noise | the specification sets no noise figure, and a read is decided by the differential at SE against the latch's offset, which the mismatch run gives | read_margin, 30 mismatch samples at each corner |
| long records on the model | the only sweeps too long for CI are the SAEC and WWC codes and the input timing, which run on transistors as recorded make targets | `make model-codes` compares model and transistors at all eight SAEC codes at tt |

## Documents

- doc/datasheet.md has the pins, the cycle, the weak-write timing, level and reach, the trim codes and the array.
- doc/design_review.rst keeps the findings of the plan's review and what covers each.
- doc/model_and_test_plan.md is the plan of the model, the controller and the flow, fixed after its reading (findings M1 to M11 in doc/design_review.rst).
- doc/model.md has the model's equations, its parameters at every corner and its agreement with transistors.
- doc/controller.md has the self-test controller's pins, sequence, compare pipeline and bench.
- doc/flow.md has the flow's settings and port budgets and the routed controller's slack, area and DRC.
- doc/failures/ has one short note for each design failure met on the way, with its cause and fix.
- doc/records/ keeps the output of the recorded make targets.
