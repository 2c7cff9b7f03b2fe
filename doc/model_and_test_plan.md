# Model, controller and flow plan

This note is the plan for the three parts of keirow that are not built yet: the real-number model of the macro, the March C- and weak-write controller, and the controller's run through the stock OpenROAD flow. It is written before any of them, so that a reader who had no part in it can work cases through it. Findings from that reading go into doc/design_review.rst, and the plan below is changed to fix them.

## Model

The model is one SystemVerilog module, `keirow`, in model/keirow.sv, with the macro's logic pins (the supplies become a real parameter `vdd`). It stores 16 words of 16 bits and follows the cycle of the datasheet.

- At the rising edge of CLK it samples RE, RA, WE, WA, DIN, TE and the codes. A read copies the addressed word before any write of the cycle, so a read and a write of the same word in one cycle return the old data.
- DOUT takes the read word one access time after the rising edge, and holds when RE is low.
- At the falling edge a write stores DIN into word WA. TE, WWC and SAEC are not sampled: they reach the write drivers, the tap string and the replica directly, so the model takes TE's level during the write. With TE high the write is weak and stores the word only into cells that the bench has marked weak, on the side that the cell's weakness lets flip. A TE that changed within the write's cycle, or less than 20 ns before a weak write, stores X into the written word.
- The model counts reads and writes of each word, for the controller's bench.

### Access time

Access is the sum of the stage delays, each a real number in ns taken at the corner.

| stage | symbol | equation or source |
|---|---|---|
| clock buffers and read enable | t_enable | CLK at half VDD to RWLEN at half VDD, control block bench |
| decoder and wordline | t_wordline | RWLEN to the replica wordline at half VDD, decoder and replica driver with the extracted row load |
| replica bitline | t_replica | C_replica (VDD - V_detector) / (N_on I_replica) |
| SAEC step | t_saec | t_saec0 + code t_step |
| sense enable driver | t_se | detector output to SE at half VDD, included in t_saec0 |
| amplifier and output latch | t_latch | SE to the output latch flip, readout bench with the column's bitlines at the differential of the corner |
| DOUT driver | t_dout | output latch to DOUT at half VDD into 20 fF |

access = t_enable + t_wordline + t_replica + t_saec + t_latch + t_dout

I_replica is the current of one read stack with its storage gate and wordline at VDD and its drain at the middle of the replica bitline's swing, (VDD + V_detector) / 2, from a DC run of the bitcell. C_replica is the replica bitline's capacitance: the extracted wire with the junctions of its 16 cells, and the gates that cells/replica.spice hangs on it, the detector's 5.04 um pfet and 0.42 um nfet and the precharge, equaliser and amplifier-input devices of one readout. N_on is the number of replica stacks that are on, and V_detector the falling input at which the detector's output crosses half VDD, from a DC sweep of the replica block. The replica wordline leads the far wordline (cells/replica.spice), so t_wordline is taken to the replica wordline and the lead t_lead to the far wordline from the same access deck's crossings.

### Bitline differential

The differential at sense enable grows with the stack current on the real bitline from the far wordline edge to SE, which comes t_lead later than the replica wordline.

dV_se = I_stack (t_replica + t_saec - t_lead) / C_bitline - dV_leak

I_stack is the read stack's current with its drain near VDD, C_bitline the extracted read bitline capacitance with its junctions and readout gates, and dV_leak the droop of the other bitline from the 15 unselected stacks over the same time, I_leak (t_replica + t_saec - t_lead) / C_bitline.

### Weak-write level

The level on the low-going write bitline at code k is level_k, and the flip level is the bitline level at which the nominal cell with an open pull-up just flips. The trim table holds neither a flip level nor a per-sample trip, so the model bench runs the weakwrite deck's nominal cell at the corner, which prints level0_mv to level7_mv and the open-pull-up cell's trip. A weak write flips a cell when level_k is below that cell's flip level on the side being pulled down, which the model keeps as two real numbers a cell, one for each storage node. Good cells hold to code 7. The bench marks a weak cell with the open-pull-up flip level on one side only. The bist benches run with no corner and no model bench before them, so the model carries the tt parameters as committed defaults, written by the model bench at tt and checked against its output there.

### Parameters and the model bench

One command bench, model, lists the blocks (array, decoder, readout, replica, control, bitcell) and simulates short block decks through $SIGNOFF_HEADER and $SIGNOFF_NETLIST at the corner. It writes the parameters into a SystemVerilog include file in its run folder, compiles the model with a small stimulus module in Icarus, and reads the model's access. It then runs the transistor access deck of benches/access.py at the corner's own SAEC code (the same two reads, 20 fF loads, edges and definition, the last DOUT bit at half VDD), and prints

model.access_error_pct = 100 |access_model - access_transistor| / access_transistor

A make target outside CI runs the comparison at all eight SAEC codes at tt, and the weak-write flip level at all eight WWC codes, and records both in doc/records/.

The fault of the plan, the output latch clocked from the falling edge of CLK instead of sense enable, is a patch on a copy of cells/keirow.spice. The block benches do not include the top level, so the model stays where it was while the transistor access moves past the falling edge, about 10 ns, and model_agreement fails at every corner.

## Controller

One synthesisable SystemVerilog module, `keirow_bist`, in rtl/keirow_bist.sv.

| pin | direction | meaning |
|---|---|---|
| clk, rst_n, start | input | clock, active-low asynchronous reset, start pulse |
| dout[15:0] | input | macro read data |
| re, ra[3:0], we, wa[3:0], din[15:0], te | output | macro controls, registered, and the macro samples all but te at the next rising edge |
| done, pass | output | test finished, and no failure seen |
| fail_addr[3:0] | output | first failing address, 0 when pass is high |

The macro reads and writes in the same cycle, and a read of a word in the cycle that writes it returns the old word, so each March element with a read and a write at one address takes one cycle per address. The controller sets a read at edge k, the macro samples it at k+1, and DOUT is valid 0.9 to 2.2 ns after k+1, so the controller compares it at k+2 and carries a valid bit, the expected word and the address through two pipeline stages, all cleared by reset.

| step | addresses | each cycle | cycles |
|---|---|---|---|
| M0 | 0 to 15 | write 0 | 16 |
| M1 | 0 to 15 | read, expect 0, write 1 | 16 |
| M2 | 0 to 15 | read, expect 1, write 0 | 16 |
| M3 | 15 to 0 | read, expect 0, write 1 | 16 |
| M4 | 15 to 0 | read, expect 1, write 0 | 16 |
| M5 | 0 to 15 | read, expect 0 | 16 |
| W0 | 0 to 15 | write background 0 | 16 |
| W1 | none | no access, TE raised in the second cycle | 2 |
| W2 | 0 to 15 | weak write of 1, TE high | 16 |
| W2a | none | no access, TE held high | 1 |
| W3 | 0 to 15 | TE low, read, expect 0 | 16 |
| W4 to W7 | | W0 to W3 with background 1 and weak write of 0 | 51 |

That is 198 cycles of the sequence, and done rises two cycles after the last read is set, when it has been compared, at cycle 200. TE is not sampled by the macro, so it acts one cycle before the accesses that the controller sets with it. Raising it in W1's second cycle still leaves 40 ns less the controller's clock-to-output before the macro makes the first weak write, against the 20 ns that the datasheet asks, and the idle cycle W2a keeps TE high under the last weak write, which the macro makes one cycle after the controller sets it. The weak-write code comes to the macro on its own pins from the tester, not from the controller. pass falls at the first mismatch and fail_addr keeps that read's address.

Its bench, tb/keirow_bist_tb.sv, runs the controller against the model in Icarus five times: clean, with a bit stuck at 0 in one word, with one weak cell weak on one side, with one weak cell weak on the other side, and clean with a reset during W2 while TE is high followed by a restart. It checks done at its cycle, pass and fail_addr in each, and that every word was read 7 times and written 9 times by the model's counts, and prints bist.failures, the number of wrong checks. A reset test drives X on every input, holds rst_n low for two cycles, and prints bist.unknown_outputs, the number of output pins that are X or Z at the end of reset. te is low during reset. Both are command benches with no_corners.

The logic fault of the plan is a patch on a copy of rtl/keirow_bist.sv that stops the address counter at 14, caught by bist_bench because word 15 then misses its reads and writes in the model's counts, whichever element still reaches it.

## Flow

One short script, flow/run.sh, runs keirow_bist through the kit's stock ORFS flow for sky130hd, with every output under build/flow. The configuration sets a 20 ns clock, CORNERS = slow fast with the kit's ss -40 C 1.40 V and ff -40 C 1.95 V Liberty files, about 40% core utilisation, and a hold margin of 0.1 ns. At 1.40 V the kit's cells are slower cold than hot, since their delay rises with threshold at low supply, so the cold ss library is the slow bound, and the kit has no 1.5 V library, so 1.40 V bounds the macro's lowest supply. An SDC of the controller sets the macro's interface as port delays, an output delay of 1.5 ns setup and -0.3 ns hold on the macro's sampled inputs and an input delay of 0.9 to 2.2 ns on dout, read again after the clock tree is built with SKIP_CTS_REPAIR_TIMING=1 as `signoff help closing` gives for port budgets. A command bench, flow, with no_corners, reads the routed database in OpenSTA once per corner with that corner's extracted parasitics and set_timing_derate -early 0.95 -late 1.05, and prints flow.setup_slack_ns and flow.hold_slack_ns as the worse corner's worst slack over register and port paths, and flow.drc_violations as the detailed router's count plus the count of the kit's full-rule DRC of the final GDS. The README gives the controller's area and its worst slack at each corner.

## CPU time

The model bench adds one transistor access run a corner (about 4.4 minutes each in the CI run of bb24231) and its block decks, and its fault reruns the same. The flow takes about 10 minutes on one core, and the bist benches seconds. That is about 65 CPU-minutes on top of today's 183.8, about 249 in all, which by the README's own scaling takes about 129 minutes on two cores against CI's 120. So the model bench runs its block decks and its access deck in one ngspice session a corner, which pays the kit's 73 s model parse once, and the savings are named and measured before the model bench goes into CI.
