# Short low phase corrupts the word just written

## What was seen

The low-phase step of `make timing` reads back, in each cycle, the word written in the cycle before while it writes the next word, at the 20 ns period with the low phase shortened. At ff a low phase of 3.5 ns read every such word wrong, and each word read was the bitwise OR of its own data and the data of the next write (fcfc for 5454 followed by a8a8, fefe for a8a8 followed by 5656). The last read, in a cycle without a write, was right. At ss a low phase of 2.5 ns read one word with one bit per byte wrong (acac for a8a8). Both corners read and wrote right at 50% duty.

| corner | shortest low phase that passed (ns) | longest that failed (ns) |
|---|---|---|
| ss, 1.5 V, -20 C | 3.0 | 2.5 |
| ff, 1.95 V, 85 C | 4.0 | 3.5 |

## Cause

The write wordline pulse and the write window are timed from the falling clock, and a rising edge that comes before the pulse has ended cuts them short. At a rising edge the write flops put the next address and data on WAQ and DQ two gates after CLKI. The window closes three gates after CLKI, through CLKBI, and WWLEN falls only after CLKBI and the two long-channel stages that make CLKBD, and then through the decoder. So the new data reach the write bitlines before the window closes, while the old word's wordline is still open, and the word takes part of the next word's data. The WWLEN pulse ends about 4 ns after the falling clock at ff and later at the slower corners. At ss the pulse ends about 9 ns after the falling clock, so every low phase under that cut it, and yet no data were lost down to 3 ns. The bench saves only DOUT, so it does not tell whether the wrong bit at 2.5 ns came from the next data or from a pulse too short to finish the write. Which of the two paths wins is a race whose outcome moves with the corner, so a cut pulse is not safe at any corner.

## Fix

None made in the circuit. The datasheet states a shortest low phase that lets the write pulse end on its own before the next rising edge at every corner. A pulse that ends at the rising edge ahead of the flops would need WWLEN gated by a clock phase that leads CLKI, which the control block does not have.

## Run

`make timing-low-phase` at ss and ff on the extracted array, 0.2 ns step (doc/records/timing_low_phase.txt). sf, whose write pulse is the second longest in the note "Write pulse chain too slow", was not run.
