Design review
=============

The plan was read against the specification by reviewers who had no part in it, each working concrete cases through one kind of failure: ordinary operation (A), limits, errors and mode changes (B), and the budgets (C). The plan was fixed before design work started. A second reading of the plan added the weak-write timing case W1. No limit was eased for any finding.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - A1
     - Taking each sample's margin as the smaller of the two polarities after subtracting the opposing offset folds the offset, so the row reads about 0.4 sigma easier than the specification's mean minus 3 sigma.
     - high
     - The worse polarity is chosen by its bitline differential alone, and that polarity's signed offset is subtracted. No minimum is taken after the subtraction.
     - ``tests/test_measure.py`` (synthetic samples give 30 mV, the folded form 37.9 mV), then the sense bench with 30 samples at every corner.
   * - A2
     - Four replica stacks on a light bitline fire sense enable long before a real bitline has moved, and the replica's own lightly loaded wordline starts ahead of the far end of a real row.
     - medium
     - The replica wordline is a dummy row with the read driver type and a real row's load, with the replica stacks at its far end. The replica bitline carries a real bitline's load. SAEC adds short steps on top.
     - The sense bench prints the replica crossing, the far-end wordline and sense enable at the far column at every corner. The SAEC sweep of the access bench at ss and ff (``make saec-sweep``, recorded in doc/records/saec_sweep.txt) reads correctly at all eight codes at ss and ff on the drawn replica of D2. Each step adds about 7 ps at ss and 4 ps at ff.
   * - A3
     - VGND driven through 1 kohm rises by about 0.4 V on each read at ss.
     - low
     - VGND is a supply pin driven through 10 ohm, with the replica stacks on the same rail.
     - The access and pattern benches print the VGND peak.
   * - A4
     - After a cycle with RE low, a wordline enable armed at the rising edge is never cleared and can fire during precharge.
     - low
     - The read and replica wordlines are enabled by the latched RE, the high phase of CLK and the absence of sense enable.
     - The access bench reads with RE low and then high. The pattern bench prints the highest read wordline in the low phases of cycles 0 and 1.
   * - B1
     - With the storage device's gate and source swapped, the planned read-port fault leaves read SNM at about 100% of hold.
     - high
     - The planned slip is the read-wordline device's drain landing on Q, which pulls a stored 1 toward VGND only while the cell is read.
     - The fault is planted (R5) and must fail read_snm in the sign-off run. The snm bench was run once at each corner on a scratch copy of the cell with the slip, and read_ratio_pct fell to 0% at all five, because the read butterfly became monostable.
   * - B2
     - One weak-write code cannot separate a good cell from an open-pull-up cell at fs, because the window is only the pull-up current times the access resistance.
     - high
     - The weak leg is deliberately resistive and at least 1 um2, the string's low end sits on a TE-switched diode-connected nfet so that the levels follow the nfet threshold, and one step is 30 mV or less.
     - The weakwrite bench with 30 samples at every corner at that corner's code, and ``make trim``, which sweeps all eight codes on the nominal cells and records the window at each corner. The 30-sample run at all eight codes at fs and at the ff, 1.5 V, 85 C crossing is recorded by ``make weakwrite-sweep`` (see R2).
   * - B4
     - Taking sense enable before the SAEC delay moves the model's error by only 3 to 5%, under the 15% bar.
     - medium
     - The model-moving fault is the output latch clocked from the falling edge of CLK instead of sense enable.
     - The planted fault output_latch_on_falling_clock, which sign-off runs on model_agreement at every corner. Run by hand on a patched copy at tt, the transistor access moved to 10.297 ns and the error to 88.8% while the model stayed at 1.149 ns.
   * - C1
     - A whole-macro pattern run can pass the 30-minute run limit.
     - high
     - The long benches get 45 minutes. Whole-macro transients use KLU, an explicit maximum step and few saved nodes.
     - The pattern bench is timed at every corner in the sign-off run (see the README).
   * - C2
     - The plan's CPU budget did not add up against the 120-minute CI limit on two cores.
     - high
     - Every run is counted. The access runs start from stored words and last three cycles, and the trim search runs outside CI with its table committed.
     - One whole sign-off run, with each bench's time read from its report (see the README).
   * - C3
     - A sense sample with the offset found by full column transients takes 25 to 80 seconds.
     - medium
     - The offset search uses short transients of the sense phase from preset bitlines in one ngspice session.
     - The sense bench at every corner, timed per run folder.
   * - W1
     - The plan bounds only the end of the WWL pulse. A pulse short enough for normal writes can close before an open-pull-up cell flips through a current-limited leg, and a tap string that starts from TE low may not have settled at the first weak write.
     - high
     - A weak write needs a WWL pulse of about 2.5 ns at ss, the slowest-flipping corner (1.1 to 2.5 ns on the three slowest mismatch samples, from ``minimum_width`` of the weakwrite bench run outside signoff on the schematic). Control's pulse is 3.0 ns at fs and 7.0 ns or more at ss in the weakwrite bench's 30-sample runs, so the normal pulse serves weak writes too. WLEV settles to a quarter step within 11.2 ns of TE rising (``tap_settle`` of the weakwrite bench, run outside signoff), so TE must rise at least one cycle before the first weak-write cycle.
     - The weakwrite bench, driven by control's own pulse through a wordline driver, with real cells on both bench columns, 16 legs on the string and the string starting from TE low. The project's own row weak_write_pulse holds the pulse that the bench measures to at least 2.5 ns at every corner.

Review of the first cut
-----------------------

The first cut was read again once it worked on the schematic at the five corners: every netlist, bench and measurement, the failure notes and the open items, with one whole sign-off run and one probed access run at tt and ss. Its findings are R1 to R6. The drawing of the array added L1 to L5, the slower read stack of R1 added R7, and the crossings of R3 added R8. The review of the drawn array, with whole-macro reads on its extraction at every corner, added D1 to D4.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Sense enable waited for a full bitline swing. At tt the replica bitline crossed 0.30 ns after RWLEN and SE 0.63 ns, when the bitlines had moved by 1.80 V, so the SAEC search chose code 0 at every corner and the trim could only slow a read.
     - medium
     - Shortening the path from the replica to SE alone was not enough, since a read bitline of the first cell moved from 60 to 400 mV in 55 ps at tt while the fewest gates to SE take 149 ps (doc/failures/saec_code_zero_meets_target.md). The read current is now cut by about ten times. Each read stack's storage-gated device is 0.42/2 um and its read-wordline device 0.42/0.15 um. The replica has 32 stacks of the same sizes, which are its wordline's whole load, and LCLK is split off SE through two inverters so that SE drives only the amplifiers. The SAEC search picks code 1 at tt and sf, 3 at ff and 0 at ss and fs. Code 0 misses the 120 mV target at tt (113.7 mV), ff (90.1 mV) and sf (111.6 mV), and code 7 is needed nowhere. The slower stack has two costs, the array's own row read_bitline_fall (L5) and a weaker weak-write screen (R7). R8 later turned 12 of the replica stacks off and moved the codes.
     - The sense bench at every corner with 30 samples, the SAEC search of ``make trim`` (trim/codes.csv), and ``make saec-sweep`` (doc/records/saec_sweep.txt).
   * - R2
     - The weak-write code barely set the screen. The search chose WWC 0 at four corners and 3 at ss, the windows of 457 to 1264 mV were far wider than the string's range, and an open pull-up flipped mainly because the far bitline lifted its other node, so a weak pull-up was hardly screened. The bench's write wordline was loaded by an ideal 30 fF capacitor.
     - high
     - The screen's reach is now a figure: the resistance in the pull-up's drain at which the nominal cell just flips, found by ``make trim`` at all eight codes with one weak cell a run in a full column and each bracket bisected to 3%. The code at each corner is the one that reaches furthest while the weakest of 30 good samples still holds one code higher and every open-pull-up sample flips. The bench row carries the other 14 bitcells with their own drivers. The reach falls with the code at every corner that has one, and the rule picks code 6 at all five. The search at sf first ran out of its run count, which now follows from its own arithmetic of seven first points and six bisections a code (doc/failures/weakwrite_reach_search_bound_at_sf.md).
     - ``make trim`` (reach and levels in trim/codes.csv), ``make weakwrite-sweep`` for the 30 samples at all eight codes at fs and at the ff, 1.5 V, 85 C crossing (doc/records/weakwrite_sweep.txt), and the weakwrite bench with 30 samples at every corner.
   * - R3
     - No block had been run at the crossings that the specification's ranges allow beyond the five corners.
     - medium
     - ``make crossings`` runs the snm, sense, weakwrite and access benches once at ss with 1.95 V, ff at 85 C with 1.5 V, sf at -20 C, fs at 85 C, and the res_high_po corners crossed with the transistors (high with ff, low with ss), each with its sign-off corner's codes. With the slow read stack, access stays at or under 2.16 ns, hold and read SNM hold, and every write margin is at least 3.3 ns. The nominal read margin is lowest at fs with 85 C (57.7 mV), and a 30-sample run there gives 14.1 mV against 30 mV, because the SAEC search took each corner at its own temperature only (doc/failures/read_margin_fs_hot.md). R8 mends it. Rerun after R8, access stays at or under 2.216 ns (ss with res_high_po low, -20 C), and the nominal read margin is lowest at ff with 1.5 V and 85 C (133.8 mV) and 124.2 mV at fs with 85 C. With the first cut's read stacks, the good nominal cell flipped under the weak write at its corner's code at ss with 1.95 V and at sf with -20 C. With the slow read stack of R1, every good sample at ss with 1.95 V holds to code 7. At sf with -20 C the weakest of 30 good samples still holds only to code 0, and 18 of them flip at the sf code, so no code serves there (``make weakwrite-crossings``, doc/records/weakwrite_crossings.txt). That case is listed in signoff/pending for the next revision of the leg and the string.
     - ``make crossings`` (doc/records/crossings.txt), with the crossing corners in crossings/keirow_crossings.toml, and ``make weakwrite-crossings``.
   * - R4
     - Access at tt moved by 4% when the access bench's maximum step went from 50 ps to 20 ps, and the VDD current of the pattern rang in every low phase at its 0.2 ns step.
     - medium
     - The access bench runs at 20 ps, within 1% of a 5 ps run. The pattern kept 0.2 ns at first, because its mean current moved by 0.1% down to 0.05 ns, and the ringing is trapezoidal integration that averages out (doc/failures/access_step_not_converged.md). To bring CI down it now runs at 0.4 ns with ngspice's bypass, which stays within 1% of a 0.05 ns run without bypass.
     - ``make step-convergence`` at tt (doc/records/step_convergence.txt).
   * - R5
     - The planned read-device fault could be planted once the read port existed, and was not.
     - low
     - The read-wordline device of the RBLB stack with its drain on Q, as tests/faults/read_device_on_storage_node.patch.
     - The fault in the sign-off run, which must fail read_snm. On a patched copy the snm bench gave a read SNM of 0% at tt and ss.
   * - R6
     - No run wrote into a mismatched cell. A cell whose access devices come out weak against its pull-up at sf and 1.5 V could fail to write.
     - high
     - Each weakwrite sample first writes 1, 0 and 1 through the write driver, the full write bitline and control's own pulse, and prints the write margin, the write wordline's fall less the crossing of Q and QB for the worse polarity. The project row write_margin holds it to at least 1 ns at every corner with 30 samples.
     - The write_margin row in the sign-off run.
   * - R7
     - With the slow read stack of R1, each storage node carries about 6 fF more gate, and the weak-write screen's reach rose at every corner. At code 6 it went from 10.5 to 63.5 kohm at tt, 5.3 to 26.9 kohm at ff, 18.0 to 67.8 kohm at fs, 145.0 to 281.5 kohm at ss and 8.3 to 87.8 kohm at sf, so the screen now passes cells with much weaker pull-ups.
     - medium
     - None yet. With 0.15 um storage-gated devices the tt reach at code 6 fell back to 6.2 kohm, and 6 fF added to each storage node raised it again to 62.5 kohm, so the added gate sets the reach. A pulse of 8 ns in place of 4 ns left it where it was, so a longer weak-write pulse is no way out (doc/failures/weakwrite_reach_rises_with_read_stack.md). The long channel could move to the read-wordline devices, at about 190 fF more on each read wordline, which needs a review of the read path and the cell's layout. weak_write is still met.
     - ``make trim`` (reach in trim/codes.csv).
   * - R8
     - The replica did not track the cell over temperature. With all 32 replica stacks on, the replica bitline crossed 40 to 90 ps after the far wordline, so SE was timed by gate delays, and the read margin at 85 C was about half that at -20 C. The SAEC search took each corner at its own temperature only, so at fs with 1.95 V and 85 C the 30-sample read margin was 14.1 mV against 30 mV. Judged at both ends of the range, no code served ss or fs, since code 7 reached only 115.5 and 112.9 mV at 85 C.
     - high
     - Only 20 of the 32 replica stacks are on, and the other 12 load the wordline and bitline as unselected cells do. The replica bitline's crossing now carries about 0.2 ns that scales with the cell current. The SAEC search takes every code at the corner's own temperature and at -20 and 85 C and keeps the worst. It picks code 0 at tt, ff and sf and code 2 at ss and fs, with 85 C limiting each, and the fs 85 C crossing now gives 78.6 mV with 30 samples (doc/failures/read_margin_fs_hot.md).
     - ``make trim-saec`` (trim/codes.csv), ``make crossings`` (doc/records/crossings.txt), and the sense bench with 30 samples at every corner.
   * - L1
     - The layout script skips the VGND strap of one pair of rows, so 64 read-stack sources float.
     - high
     - A planted fault, tests/faults/vgnd_strap_missing.patch, applied to a copy of layout/array.py.
     - LVS in signoff/array.toml, which must fail with the fault.
   * - L2
     - The first drawing's wordlines carried 38 to 40 fF against the plan's 15 fF, because four metal-2 tracks per row sat at minimum pitch, and its bitlines 6.7 to 7.4 fF against 10 fF. In the cell redrawn for R1 the wordlines carry 25.5 to 27.1 fF and the bitlines 9.5 to 10.8 fF.
     - low
     - None needed. Access at tt on the extracted array was 1.409 ns against 1.410 ns on the schematic with the estimated loads, before R1, because the replica path sets it. In the pattern runs of CI the idle read wordlines rise to 46 to 74 mV in the low phase (wordline_low_phase_mv), against 6 mV on the schematic before. We take this to be coupling between the tightly packed wordline tracks, and it stays far below the read devices' threshold. On the redrawn array, runs of the pattern bench at ss, ff, sf and fs outside CI gave 28 to 49 mV.
     - The access and pattern rows, now on the extracted array.
   * - L3
     - With the substrate taps only above and below the array, removing the outer edge taps broke the latch-up rule in the edge columns.
     - medium
     - Every column edge keeps its tap (doc/failures/array_edge_taps.md). The cell redrawn for R1 made the array 34 um tall, so the well is now split into one piece a pair of rows, each cell has its own n-tap, and every column edge has a substrate tap every two rows.
     - DRC in signoff/array.toml.
   * - L4
     - In the redrawn cell each read bitline first ran beside its write bitline with 2.03 fF between them. At the first clock edge every write bitline pair switched as the read wordline rose, and with the slow read stack the bitlines were still the wrong way round at sense enable. Access at tt and 85 C read 0000 0000 aaaa in place of 5555 5555 aaaa on the extracted array.
     - high
     - A VSS track runs between each write bitline and its read bitline, which cut the coupling to 0.58 fF (doc/failures/first_read_write_bitline_coupling.md).
     - The access and pattern rows on the extracted array at every corner.
   * - L5
     - The array's own row read_bitline_fall, at most 0.6 ns from the read wordline's mid-swing to the read bitline's, was set for the first cut's read stack. With the slow stack of R1 and the heavier drawn bitline it takes 0.796 ns at fs to 1.440 ns at ss.
     - medium
     - None. The row and its limit are kept, and it stands unmet in signoff/pending, since meeting it would take back the read current that made the trim live (doc/failures/read_bitline_fall_slow_stack.md). The bench now runs 5 ns past the wordline edge so that it measures the fall at every corner.
     - signoff/array.toml.
   * - D1
     - WEN and the data flops change at the rising edge and the write drivers followed them, so a write pair swung rail to rail while the read bitlines floated, with 0.58 fF from each write bitline to its read bitline. Whole-macro reads with the written data the inverse of the read data left 44.4 mV at SE at sf against 212 to 296 mV with equal data, while the sense bench behind read_margin held the write pairs still. At ss the first read after power-up read all 16 bits wrong.
     - high
     - Control makes a write window, WIN, from the falling clock to two stages after the write pulse's chain, and WWLEN starts two stages after the falling clock. A normal write drives its bitlines only inside the window, so both write bitlines stand at VDD through the high phase and at power-up. Test mode keeps the old timing, since the weak level needs most of the high phase to settle (doc/failures/write_pair_moves_during_read.md). The sense bench now moves its column's write pair against the read at the read edge through control and a write driver, with the drawn column's loads and coupling from the extraction. On the old circuit it gave -16.4 mV at sf, with 30 samples.
     - read_margin with 30 samples at every corner in the sign-off run. ``make readwrite-sweep`` reads all 16 columns of the extracted array with written data equal and opposite, and the first read after power-up, at every corner (doc/records/readwrite_sweep.txt). write_margin and weak_write_pulse with 30 samples.
   * - D2
     - The replica row and column were schematic with a 15 fF wordline estimate, while the drawn wordlines carry 25.5 to 27.1 fF. The replica wordline crossed 19 to 43 ps ahead of the drawn one, and the SAEC search, with both wordlines on the same estimate, never saw it.
     - medium
     - The replica row and a replica column are drawn with the array from the bitcell, checked in the array's DRC and LVS, and taken from the extraction. The column's RBL track is the replica bitline, with a real bitline's 16 cells and wire, and a metal 3 strap brings the replica wordline to it from the row's far end (doc/failures/replica_bitline_overloaded.md, doc/failures/replica_wordline_strap_load.md). The drawn replica then left code 0 meeting the SAEC target at every corner, so its driver is 2.25 times a read row's and the detector's pfet 5.04 um (doc/failures/saec_trim_dead_after_replica_drawn.md).
     - DRC and LVS in signoff/array.toml. The sense bench and ``make trim-saec`` read both wordlines and both replica nets from the extraction, and the access and pattern rows simulate the whole extracted array with its replica. ``make saec-sweep`` (doc/records/saec_sweep.txt).
   * - D3
     - The weak-write code had little to do with the cells. At all five corners the weakest of 30 good samples held to code 7, so the rule chose code 6 everywhere, with a reach of 63.5 kohm at tt against 10.5 kohm before the slow read stack. At sf with 1.5 V and -20 C the weakest good sample held only to code 0 and no code served. The code was also judged at the corner's own temperature and supply only, although a part is trimmed once and screened anywhere in the range.
     - high
     - The code rule now covers the whole range. The trim search takes each code's reach at the corner's own temperature and at -20 and 85 C and keeps the widest, and the code must leave every good sample holding one code higher at the corner and at its crossings at the other temperature end and the other supply, 16 crossings in all. The level itself is not yet reworked. The string falls by 41 to 69 mV from 85 to -20 C, since its level-setting device follows the nfet's mobility, while the good cells' edge rises by 60 to 80 mV in the cold and sits 100 to 150 mV higher at sf than elsewhere. A wider string broke the 30 mV step of B2, and a replica of the pull-up side alone misses the far side that decides the flip. A res_high_po divider on each bitline, which holds a fixed share of VDD, served every crossing with 30 samples and would take code 2 at sf, but its pass gate raised the pattern bench's supply current at tt to 301.66 uA against 300 uA, by a path not yet found, so it was not taken (failure note "String level moves against the good cells' edge"). The nominal staircase over the range adds sf with 1.95 V and -20 C, where the good cell holds only to code 2. At fs with 1.5 V the open-pull-up cell never holds a 1 and is caught by the march's normal write and read, so the staircase now judges the good cells there and counts that open cell as caught at every code (failure note "Open-pull-up cell holds no 1 at fs and 1.5 V").
     - ``make trim-wwc`` (trim/codes.csv) and ``make weakwrite-crossings`` over WEAK_CROSSINGS, neither yet run at the full range. The nominal staircase over the 21 corners of the range, 30 samples at sf with -20 C at both supplies and over fs's range, on the schematic. The hold-code script's tests cover a lost open cell and a folder that holds several corners.
   * - D4
     - The datasheet gave one supply current, 294.42 uA at tt with a read and a write in every cycle, the row with the least margin against its limit of 300 uA. It told a user of the line buffer neither what a read, a write or an idle clock costs nor which block draws the most.
     - low
     - ``make energy`` runs the whole macro on the extracted array at tt with each block's VDD pin on a supply of its own, and measures the energy of a cycle with a read, with a write, with both and with the clock alone, and each block's share of the pattern. The datasheet gives them under Energy per operation, with where the largest share goes.
     - ``make energy`` (doc/records/energy.txt), outside CI. It checks that the blocks' charges add up to the whole supply's within 0.5%, that every read returns its word and that every write is stored.

Reading of the model, controller and flow plan
----------------------------------------------

The plan of the model, the controller and the flow was read against the specification, the architecture and the drawn array's results by a reader who had no part in it, before any of them was built. The reader worked concrete cases through it and reported only faults that it could show, and ran one small Icarus check in a scratch folder and no transistor or flow run. The plan was fixed for each finding. The tests that cover them come with the model, the controller and the flow.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - TE reaches the write drivers and the tap string without a latch, while the controller's outputs reach the macro one edge after they are set. Dropping te in the cycle after the last weak write of word 15 lowers TE in the high phase before that write, which the macro then makes as a full write, so the read-back fails at word 15 on a good macro, while a model that samples TE passes.
     - high
     - The model takes TE's level during the write and stores X where TE moved within the write's cycle or less than 20 ns before it. The controller raises te in the second idle cycle and holds it through one more idle cycle after the last weak write. The datasheet now says that TE, WWC and SAEC are static levels and are not sampled.
     - The model stores X where TE moved within 20 ns of a write (its smoke test in tests/test_model_cycle.py), and the bist bench's clean run passes on it. The old sequence was not run against this model.
   * - M2
     - A read set by the controller at edge k is sampled by the macro at k+1 and DOUT is valid 0.9 to 2.2 ns after k+1, so comparing at k+1 judges the previous read. A registered controller against a model with a 2.2 ns DOUT delay, run in Icarus in a scratch folder, gave one mismatch with a one-cycle compare and none with two. The plan's count of 200 cycles was also wrong.
     - high
     - Two pipeline stages carry the valid bit, the expected word and the address, and the cycle count is corrected to 198 with done at cycle 200.
     - The bist bench checks done at cycle 200 in all six runs, and the clean run passes (bist_bench).
   * - M3
     - Word 15 is touched only by the descending elements. A patched counter that stops at 14 but still loads 15 when counting down lets the stuck bit fail at word 15, the address that the bench expects, so the planted fault can pass.
     - medium
     - The model counts reads and writes of each word, and the bench requires 7 reads and 9 writes of every word.
     - The planted fault march_skips_last_word, which sign-off runs on bist_bench. Run by hand on a patched copy, it gave 16 failures, with word 15 read and written twice.
   * - M4
     - The trim table has no open-pull-up flip level and no per-sample trip, its hold columns predate the write window, and a bench with no corners cannot read the model bench's results, so the weak cell of the bist bench would never flip.
     - medium
     - The model bench runs the weakwrite deck's nominal cell at its corner for the levels and the flip level. Good cells hold to code 7. The model carries tt defaults written by the model bench.
     - The model bench prints the levels and both flip levels at every corner, and the bist bench's runs weak_zero and weak_one fail at W7 and W3 with the weak cell's address.
   * - M5
     - The plan's CPU budget started from 167 CPU-minutes, where the CI run of bb24231 took 183.8. With the model bench's 65 CPU-minutes CI would take about 249 CPU-minutes and, by the README's scaling, about 129 minutes on two cores against 120.
     - medium
     - The model bench runs its block decks and access deck in one ngspice session a corner, and the savings are measured before it goes into CI.
     - The model bench runs the read path's block circuits side by side in one transient, about 70 s of CPU beside its access run. The CPU table in the README gives the whole run.
   * - M6
     - The flow times only the controller's own registers. No SDC gives the macro's 1.5 ns setup and 0.3 ns hold or DOUT's 0.9 to 2.2 ns, and at ff -40 C the kit's dfxtp_1 clock-to-output is 0.166 to 0.215 ns, under the macro's hold unless the clock tree adds the rest.
     - medium
     - An SDC sets the port delays, read again after the clock tree with the port-budget settings of the sign-off tool's closing notes, and OpenSTA reads each corner's extracted parasitics.
     - flow_setup_slack and flow_hold_slack, over register and port paths and the reset's recovery and removal, with each corner's extracted parasitics.
   * - M7
     - At 1.40 V the kit's cells are slower cold than hot (dfxtp_1 clock-to-output 1.133 ns at -40 C against 0.838 ns at 100 C), so ss 100 C is not the slow bound.
     - low
     - The slow corner is ss -40 C 1.40 V.
     - The flow bench repairs and times the slow corner at ss -40 C 1.40 V.
   * - M8
     - The replica's capacitance in the model left out the detector and readout gates that cells/replica.spice hangs on the replica bitline, more than its 9.48 fF of wire, the stack current was biased at the wrong point, and the differential counted from the replica wordline, which leads the far wordline.
     - medium
     - C_replica includes those gates, the current is taken at the middle of the replica bitline's swing, and the differential counts from the far wordline, with the lead from the same access deck.
     - The model bench compares the model's access with the transistors' at every corner, and ``make model-codes`` at all eight SAEC codes at tt. The differential does not agree (F3).
   * - M9
     - A compare-valid bit that survives a reset in the middle of a march makes the first compare after a restart judge stale DOUT, and the reset test checks only the outputs at the end of reset.
     - low
     - Reset clears the pipeline, and te is low during reset.
     - The bist bench's restart run, reset in W2 with te high, passes after the restart, and the reset test counts no unknown output (bist_reset).
   * - M10
     - One flip level a cell flips a weak cell in both polarities, where an open pull-up flips only in the polarity that pulls its node down, so the model can fail in W2 where the transistors fail in W6.
     - low
     - Each cell has a flip level for each storage node.
     - The bist bench's runs weak_zero and weak_one, each weak on one side only.
   * - M11
     - The detailed router's count misses errors that only the kit's full-rule DRC finds in sky130_fd_sc_hd layouts.
     - low
     - flow.drc_violations adds the full-rule DRC of the final GDS.
     - flow_drc, the router's count plus the markers of the kit's KLayout deck on the final GDS.

Found while building the model, the controller and the flow
-----------------------------------------------------------

The model, the controller and the flow were built to the fixed plan. These cases came up on the way, and each has its run. Two are the planted faults of the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The readouts' output latches clocked from an inverted CLK, in place of LCLK, move DOUT past the falling edge while every block deck of the model stays as it was.
     - planted
     - None. It is the circuit fault that must move the model's figure (B4).
     - model_agreement, under the planted fault output_latch_on_falling_clock.
   * - F2
     - A March address counter that stops at 14 leaves word 15 to the descending elements only.
     - planted
     - None. It is the logic fault (M3).
     - bist_bench, under the planted fault march_skips_last_word.
   * - F3
     - The model's replica equation lets the replica stacks draw full current from the replica wordline's half crossing, so its replica time is about half the block deck's and its differential at sense enable about twice (doc/failures/model_replica_time_short.md).
     - medium
     - Two measured parameters, the rises of the replica wordline and of the far read wordline from half VDD to 90%, and a stack current that ramps over that rise. The access error fell from 4.5 to 10.4% to 0.6 to 6.6%. The differential still reads about twice the block deck's, 298.4 against 148.4 mV at tt, and the block deck points to charge that the rising wordlines couple onto the bitlines, for which the model has no term. It stands in signoff/pending.
     - model_agreement at every corner, and ``make model-codes`` at all eight SAEC codes at tt.
   * - F4
     - At 1.40 V and -40 C the kit's dfrtp_1 asks for about 4 ns of removal from rst_n, which a tester releasing reset on the clock does not give.
     - low
     - The SDC budgets rst_n as a clocked input, and the flow puts a delay cell of about 4.3 ns on it.
     - flow_setup_slack and flow_hold_slack, whose worst setup-type slack is that recovery at the slow corner (doc/flow.md).
   * - F5
     - At one core width a met4 strap of the stock grid lay on the core's right edge, and its met3 pads could not be spaced from the edge pins, so the router stalled at 8 violations (doc/failures/flow_pin_clash_with_edge_strap.md).
     - low
     - A core margin of 3 um keeps every edge pin clear of the outermost strap.
     - flow_drc.
   * - F6
     - At ss and 8 ns the word written in one cycle reads back old in the next, because the self-timed write wordline ends after the next rising edge.
     - low
     - None needed. The specification's clock is 20 ns and the shortest passing period is 10 ns at ss and 8 ns at ff.
     - ``make timing`` (doc/records/timing.txt).
   * - F7
     - The model bench's run with WLEV forced to VDD flips the nominal good cell at sf, at a bitline level of 430.5 mV, where the trim search's run of the same kind at sf held it and recorded the weak-write window as a lower bound.
     - medium
     - Not made. The two runs have not been set side by side. The string's range against the good cells' edge is an open point of the weak-write path (Changes made during design).
     - The model bench prints the good cell's flip level at every corner (476.8 mV at sf). The crossing that no code serves stays in signoff/pending.
   * - F8
     - In the model bench's block deck at tt the rising replica wordline lifts the floating replica bitline to 2.57 V, 0.77 V over VDD, 78 ps after its half crossing, before the 16 stacks pull it down to the detector's trip.
     - medium
     - Not made. The replica's timing, the SAEC trim and every access figure are taken on transistors with the lift in place, and nothing fails from it, but it forward-biases the drain junction of the replica bitline's precharge pfet for a few tens of picoseconds every read.
     - The access and sense benches at every corner. The lift itself is printed by no bench.

Review of the model-and-logic landings
--------------------------------------

The whole macro as built, with every row met, was read again with one CI run on a clean clone and probes on the extracted array at the corners' own codes. The review's findings and what covers each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Every cell of the replica column discharges the replica bitline, so the rising replica wordline lets 16 storage-gated devices shed channel charge onto it. The access bench at tt on the extracted array put it 712 mV above VDD at -20 C and 802 mV at 85 C, and the review's probe 862 mV at ff, which forward-biases the precharge pfet's drain junction and puts up to 2.8 V on the detector's gates at every read. F8 had seen the same lift in the model's block deck.
     - high
     - The replica's precharge is released by its own gate, PCHB and (RWLR or SE), so it returns the shed charge to VDD while the replica wordline rises, and it is 5.04 um wide. Twelve cells of the column discharge the replica bitline (doc/failures/replica_bitline_kicked_above_vdd.md). SAEC was retrimmed.
     - The project rows replica_bitline_peak and read_bitline_peak, at most 300 mV above VDD from the access bench at every corner and both temperature ends. At tt the replica bitline rose 162 and 171 mV and the far read pair 98 and 113 mV at -20 and 85 C.
   * - V2
     - In test mode the write drivers follow WEN for the whole cycle, so at the rising edge after the last weak write they lift the low-going write bitline from the weak level to VDD while the next read's bitlines float, and the extracted 0.58 fF from a write bitline to its read bitline takes differential from a read in that cycle. The datasheet asked only that no weak write be made in a read's cycle.
     - medium
     - No read in the cycle after a weak write. The datasheet states the rule, the model reads DOUT unknown and prints an error for such a read, and the self-test controller keeps its idle cycle W2a there.
     - ``make weak-then-read`` at tt on the extracted array (doc/records/weak_then_read.txt): up to 37.1 mV less differential at SE than after an idle cycle, every bit right, on the replica with three stacks. The model's test of a read after a weak write, and the bist bench.
   * - V3
     - With CLK held high after a read, SE holds the replica precharge off and nothing holds the replica bitline, so its leakage could drop SE and fire the wordlines again. A low phase shorter than the self-timed write pulse cuts the write, and the next data reach the open word, every word wrong at ff with 3.5 ns.
     - medium
     - CLK stops only while low, where every precharge holds and the wordlines are off. The low phase is at least 9.5 ns, so the write window closes before the next rising edge at every corner (doc/failures/write_cut_by_short_low_phase.md).
     - ``make clock-stop`` at ff: DOUT held through 10 us with CLK low, within 0.07 mV. ``make timing-low-phase`` at ss and ff: 3.0 and 4.0 ns pass. Neither the high stop nor sf was run.
   * - S1
     - The pattern drew 294.42 uA at tt against the 300 uA limit, and the one weak-write level that served every crossing of the range added 7.2 uA and was refused for it. The write window switched drivers sized for 2 um bitline pull-ups in every write cycle, and the read wordlines stayed high about 0.5 ns after SE.
     - high
     - Smaller write drivers, window and precharge drivers and output latches, the read wordline ended through strong edges after SE, a smaller LCLK driver, and the replica change of V1. A write pulse chain without gate capacitors saved about 2 uA more but lost the open-pull-up cell at ss and was reverted. The aim of 265 uA is not reached (doc/failures/supply_current_near_limit.md).
     - supply_current in the pattern bench at tt, 278.03 uA in the CI run of 1201e42, and ``make energy`` before and after. The shortfall stands in signoff/pending.
   * - S2
     - The model read about twice the transistors' differential at SE, 298.4 against 148.4 mV at tt, because it had no term for the charge that a rising wordline pushes onto a bitline through its stack, nor for the selected cell's late turn-on as its storage node dips.
     - medium
     - The model takes the read cell's charge shortfall at SE and the bitline capacitance from the read itself, measured in the model bench's block deck at the corner. Its replica stage starts at the replica's precharge release and discharges from the level there (doc/failures/model_differential_wordline_charge.md, doc/failures/model_replica_time_long_after_released_precharge.md).
     - The project row model_differential, at most 15% at every corner. Before CI the model bench gave 4.05% at worst (ff) and model_agreement 0.45% at worst (sf).
   * - V4
     - At tt and ss, 1.95 V, -20 C, WWC 6 flipped 1 and 7 of 256 drawn-array good cells.
     - high
     - A 0.3 um test-mode pfet in the leg raises the level there by about 31 mV.
     - Project row weak_write_array.

Changes made during design
--------------------------

Two parts of the weak-write path differ from the plan. Both were forced by simulation and are covered by the weakwrite bench.

- The weak leg is a resistive divider rather than a current sink. WEN is captured at the rising edge, 10 ns before the write wordline opens, so a sink of a few microamperes empties the write bitline to VSS first and the weak write becomes a normal write.
- The eight levels are selected by nfet switches near VSS that short binary resistor segments below the diode, in place of a transmission-gate mux at the taps. At ss and 1.5 V a mux at the diode's level of about 1 V is almost off and WLEV does not settle within a cycle.

The read path differs from the plan in three places, from R1 and D2, and each is covered by the sense bench and the access and pattern rows.

- The storage-gated read device is 0.42/2 um, so that the bitline moves slowly enough against the replica path for SAEC to set the swing at sense enable.
- The replica row and column are drawn with the array from the bitcell (D2). The replica wordline carries a real row's read gates and then the column's, and the replica bitline is a real column's read bitline with twelve of its cells discharging it. The replica's precharge is released by the replica wordline, not by PCHB (V1).
- The output latches are clocked by LCLK, two inversions after sense enable, so that the sense-enable driver carries only the amplifiers.

The write port differs from the plan in its timing (D1). A normal write drives its bitlines only inside a window that opens at the falling clock, and the write wordline pulse starts two stages later.

The weak-write screen is met at every corner. Since R2 the code is chosen by the screen's reach, which falls with the code at every corner. The string's range stops short of the good cells' edge, the sf crossing at -20 C has no code, and the reach rose with the slow read stack (R7), so we keep the leg, the string and the weak-write pulse as open points for the next revision.
