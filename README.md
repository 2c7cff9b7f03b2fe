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
 ------------->| tap_string |------>+-- write_driver x16 <-- DQ[15:0], WEN from control
               +------------+
```

One block is one file under cells/, and cells/keirow.spice joins them.

| block | file | contents |
|---|---|---|
| bitcell | cells/bitcell.spice | the 10T cell |
| array | cells/array.spice | 16 by 16 bitcells with the estimated wire loads (made by scripts/array_netlist.py) |
| decoder | cells/decoder.spice | static NAND 4-to-16 read and write decoders with their wordline drivers |
| readout | cells/readout.spice | read-bitline precharge, StrongARM latch sense amplifier, output latch and DOUT driver |
| write_driver | cells/write_driver.spice | write-bitline drivers and the weak-write leg |
| tap_string | cells/tap_string.spice | the TE-switched res_high_po string that sets the weak-write level |
| replica | cells/replica.spice | replica wordline and bitline, detector, SAEC delay and sense-enable driver |
| control | cells/control.spice | clock buffers, input latches and flip-flops, precharge and wordline enables, write pulse |

## Results

Every figure is from ngspice on the schematic, with the plan's estimated wire loads in place of the undrawn array, and all come from one whole `signoff run signoff/keirow.toml` made by `make test` in a fresh clone (verdict SIGNOFF OPEN). The locked rows and their limits are in signoff/keirow.limits.toml.

| row | limit | figure | corners |
|---|---|---|---|
| pattern_typical | 0 wrong bits | 0 | tt |
| pattern | 0 wrong bits | 0 at every corner, on the schematic array | all five |
| access | at most 5 ns | 2.54 ns worst (ss, -20 C), 1.07 ns best, on the schematic array | all five at -20 C and 85 C |
| read_margin | at least 30 mV, mean less 3 sigma | 1462 mV worst (sf) | all five, 30 samples |
| hold_snm | at least 150 mV, mean less 3 sigma | 503 mV worst (sf) | all five at 1.5 V, 30 samples |
| read_snm | at least 95% | 100% | all five |
| weak_write | 0 cells | 0 | all five, 30 samples |
| supply_current | at most 300 uA | 270.6 uA | tt |
| standby_leakage (stretch) | at most 2 uA | 0.94 uA | ff, 85 C, VGND at 100 mV |
| weak_write_pulse (project row) | at least 2.5 ns | 2.98 ns worst (fs) | all five, 30 samples |
| model_agreement | at most 15% | not built | |
| bist_bench, bist_reset | 0 | not built | |
| flow_setup_slack, flow_hold_slack, flow_drc | 0 | not built | |

The read margin is close to VDD because the bitlines swing nearly fully before sense enable, as the plan intends. The pattern and access rows name the extracted array, which is not drawn yet, so they stay open under array_layout in signoff/pending even though the schematic meets them. The outside-CI runs of `make trim` are recorded in doc/datasheet.md.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs every bench of signoff/keirow.toml at the corners and mismatch samples of the locked limits and judges each figure. Its last line is the verdict, and only SIGNOFF PASS is signed off. Until every row is met and every part is built, the verdict is SIGNOFF OPEN, with each open item listed in signoff/pending.

## Running

Two commands do all the set-up on a fresh machine with the design tools.

| command | what it does |
|---|---|
| `make pattern` | the main job: the 33-cycle pattern at tt on the whole macro, then doc/pattern_tt.png (DOUT against the expected words) |
| `make test` | the unit tests, then `signoff run` on each configuration in signoff/ and the open items |

Two more targets run outside CI and record their results.

| command | what it does |
|---|---|
| `make trim` | searches SAEC and WWC on transistors at every corner and writes trim/codes.csv |
| `make saec-sweep` | access time at all eight SAEC codes at ss and ff, recorded in doc/records/saec_sweep.txt |

The plot below is drawn by scripts/plot_pattern.py from the tt pattern run of the sign-off run above.

![Pattern at tt](doc/pattern_tt.png)

## CPU time

The plan's CPU budget is replaced here by the measured time of each run in that sign-off run, from its run folders by `python3 scripts/run_times.py build/signoff/keirow/spec`. Every run is single-threaded on its own core. The whole run took 23 minutes on eight cores with five runs at a time.

| bench | runs | each, mean (CPU-min) | longest (CPU-min) | total (CPU-min) |
|---|---|---|---|---|
| pattern | 5 | 7.90 | 8.44 | 39.5 |
| access | 10 | 2.27 | 2.54 | 22.7 |
| sense | 150 | 0.11 | 0.18 | 17.2 |
| snm | 155 | 0.02 | 0.03 | 2.7 |
| weakwrite | 150 | 0.20 | 0.27 | 30.7 |
| leakage | 1 | 0.24 | 0.24 | 0.2 |
| all | 471 | | | 113.0 |

A pattern run stays under the 20 CPU-minutes that the plan's finding C1 allows, so no C1 finding is recorded. About one minute of each whole-macro run is ngspice expanding the kit's device subcircuits. Each whole-macro run also holds about 3.7 GB, so `make test` caps the parallel runs by memory as well as by cores (see doc/failures/parallel_runs_out_of_memory.md).

## Documents

- doc/datasheet.md has the pins, the cycle, the weak-write timing and the trim codes.
- doc/design_review.rst keeps the findings of the plan's review and what covers each.
- doc/failures/ has one short note for each design failure met on the way, with its cause and fix.
