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
     - The sense bench prints the replica crossing, the far-end wordline and sense enable at the far column at every corner. The SAEC sweep of the access bench at ss and ff (``make saec-sweep``, recorded in doc/records/saec_sweep.txt) reads correctly at all eight codes, with each step adding about 57 ps at ss and 22 ps at ff.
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
     - The fault is not yet planted (listed in signoff/pending). The snm bench was run once at each corner on a scratch copy of the cell with the slip, and read_ratio_pct fell to 0% at all five, because the read butterfly became monostable.
   * - B2
     - One weak-write code cannot separate a good cell from an open-pull-up cell at fs, because the window is only the pull-up current times the access resistance.
     - high
     - The weak leg is deliberately resistive and at least 1 um2, the string's low end sits on a TE-switched diode-connected nfet so that the levels follow the nfet threshold, and one step is 30 mV or less.
     - The weakwrite bench with 30 samples at every corner at that corner's code, and ``make trim``, which sweeps all eight codes on the nominal cells and records the window at each corner. The 30-sample run at all eight codes at fs and at the ff, 1.5 V, 85 C crossing has not been run, and is listed in signoff/pending. The crossing was run once on the nominal cells outside signoff, where all eight codes worked.
   * - B4
     - Taking sense enable before the SAEC delay moves the model's error by only 3 to 5%, under the 15% bar.
     - medium
     - The model-moving fault is the output latch clocked from the falling edge of CLK instead of sense enable.
     - Not yet covered, because the model is not built (listed in signoff/pending).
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

Changes made during design
--------------------------

Two parts of the weak-write path differ from the plan. Both were forced by simulation and are covered by the weakwrite bench.

- The weak leg is a resistive divider rather than a current sink. WEN is captured at the rising edge, 10 ns before the write wordline opens, so a sink of a few microamperes empties the write bitline to VSS first and the weak write becomes a normal write.
- The eight levels are selected by nfet switches near VSS that short binary resistor segments below the diode, in place of a transmission-gate mux at the taps. At ss and 1.5 V a mux at the diode's level of about 1 V is almost off and WLEV does not settle within a cycle.

The weak-write screen is met at every corner, but an open-pull-up cell after a normal write holds only VDD less a threshold and flips mainly because the far bitline lifts its other node. The code therefore moves the result little, and a cell with a weak rather than open pull-up is hardly screened. We keep this as an open point for the next revision of the leg.
