# Self-test controller

keirow_bist (rtl/keirow_bist.sv) runs March C- on the 16 words of keirow and then a weak-write pass in both polarities, and reports whether every read matched and the first address that did not. It drives the macro's sampled inputs and TE from registers, and the tester gives the macro WWC and SAEC on their own pins. Every register has the asynchronous active-low reset.

## Pins

| pin | direction | meaning |
|---|---|---|
| clk | input | the macro's clock |
| rst_n | input | asynchronous reset, active low |
| start | input | starts a test at the next rising edge, ignored while a test runs |
| dout[15:0] | input | the macro's DOUT |
| re, ra[3:0] | output | read enable and address, to RE and RA |
| we, wa[3:0], din[15:0] | output | write enable, address and data, to WE, WA and DIN |
| te | output | weak-write test enable, to TE |
| done | output | the test has finished, held until the next start or reset |
| pass | output | no mismatch seen so far |
| fail_addr[3:0] | output | the address of the first mismatch, 0 while pass is high |

In reset re, we and te are low, done is low, pass is high and fail_addr is 0.

## Sequence

We count cycles from the rising edge at which the controller samples start, which is cycle 0. The controller sets the first access at cycle 1 and the last at cycle 198, and the macro samples each access one edge after it is set.

| step | cycles | addresses | each cycle | te |
|---|---|---|---|---|
| M0 | 1 to 16 | 0 to 15 | write 0 | low |
| M1 | 17 to 32 | 0 to 15 | read, expect 0, write 1 | low |
| M2 | 33 to 48 | 0 to 15 | read, expect 1, write 0 | low |
| M3 | 49 to 64 | 15 to 0 | read, expect 0, write 1 | low |
| M4 | 65 to 80 | 15 to 0 | read, expect 1, write 0 | low |
| M5 | 81 to 96 | 0 to 15 | read, expect 0 | low |
| W0 | 97 to 112 | 0 to 15 | write background 0 | low |
| W1 | 113 and 114 | none | no access | high in 114 |
| W2 | 115 to 130 | 0 to 15 | weak write of 1 | high |
| W2a | 131 | none | no access | high |
| W3 | 132 to 147 | 0 to 15 | read, expect 0 | low |
| W4 | 148 to 163 | 0 to 15 | write background 1 | low |
| W5 | 164 and 165 | none | no access | high in 165 |
| W6 | 166 to 181 | 0 to 15 | weak write of 0 | high |
| W6a | 182 | none | no access | high |
| W7 | 183 to 198 | 0 to 15 | read, expect 1 | low |

Each word is read 7 times and written 9 times. TE is a level that the macro does not sample, so it acts in the cycle in which the controller sets it, one cycle ahead of the accesses set with it. Raising te in the second idle cycle keeps it clear of the cycle in which the macro makes W0's last write, and still gives the macro 40 ns less the controller's clock-to-output before the first weak write, against the 20 ns that the datasheet's weak-write test mode asks. The idle cycle after W2 and W6 holds te high through the last weak write, which the macro makes one cycle after the controller sets it.

## Compare pipeline

A read set at edge k is sampled by the macro at k+1, and its DOUT settles 0.9 to 2.2 ns later, so the controller compares it at k+2. Two pipeline stages carry a valid bit, the expected background bit, the address and a flag for the last read, and reset clears them. The compare is a case inequality, so an unknown DOUT in simulation counts as a mismatch.

pass falls at the first mismatch, and fail_addr takes that read's address and keeps it through later mismatches. done rises when the last read has been compared, at cycle 200. A start is taken only when no test runs and no read is left in the pipeline, and it raises pass, clears fail_addr and done, and begins at M0.

Yosys's generic synthesis (`yosys -p "read_slang rtl/keirow_bist.sv; synth -top keirow_bist"`) gives 180 cells and no latch. 36 of them are flip-flops, because Yosys merges registers that always hold the same value, such as the 16 bits of din.

## Bench

tb/keirow_bist_tb.sv runs the controller against the real-number model of the macro in Icarus, with the model's committed tt parameters, WWC and SAEC at the tt codes of the trim table (6 and 1), a 20 ns clock and the controller's outputs reaching the macro 1 ns after the edge. Six runs go side by side, each with its own controller and model. The model marks a weak cell with the open-pull-up flip level on one side only, so it flips only under a weak write that pulls that side down.

| run | fault or event | pass | fail_addr | first mismatch compared at cycle |
|---|---|---|---|---|
| clean | none | high | 0 | |
| stuck | bit 5 of word 9 stuck at 0 | low | 9 | 44, in M2 |
| weak_zero | bit 3 of word 12 weak on side 0 | low | 12 | 197, in W7 |
| weak_one | bit 11 of word 4 weak on side 1 | low | 4 | 138, in W3 |
| restart | reset 5 ns after cycle 121, in W2 with te high, for two cycles, then a new start | high | 0 | |
| two_stuck | bit 5 of words 2 and 9 stuck at 0 | low | 2 | 37, in M2 |

In every run the bench checks that done rises at cycle 200, and pass and fail_addr at the end. In the failing runs it checks the cycle of the first mismatch and that fail_addr kept its value from there. In the clean run it checks the model's counts of 7 reads and 9 writes of every word, and in the restart run that te is high before the reset and low in it. Each wrong check adds one to bist.failures, and a run without done by cycle 400 counts as wrong. The sixth run is not in the plan. It is there because a fault on a single word cannot show whether fail_addr keeps the first address.

tb/keirow_bist_reset_tb.sv holds every input of the controller unknown, lowers rst_n, runs two clock cycles and counts the output bits that are still unknown or floating, as bist.unknown_outputs.

## Results

Both come from `signoff sim signoff/keirow.toml bist --corner tt --out build/bist`, which runs benches/bist.py once, on the real-number model and not on transistors.

| figure | limit | result |
|---|---|---|
| bist.failures | 0 | 0 |
| bist.unknown_outputs | 0 | 0 |

The planted fault march_skips_last_word stops the address counter at 14 in the ascending steps, while the descending steps still start at 15. Run by hand on a patched copy of the tree, the same command gave bist.failures = 16, among them done at cycle 190 in every run and word 15 read and written twice in the clean run.
