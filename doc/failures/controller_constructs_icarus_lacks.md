# Controller and bench constructs that Icarus lacks

## What was seen

The first decode of the controller's steps used `step inside {M1, M2, ...}` for each control. Yosys read it through slang and synthesised it, but Icarus 13 stopped with `sorry: "inside" expressions not supported yet` on every such line, so the bench could not compile the controller.

In the controller's bench, a check's message chosen by a conditional between two `$sformatf` calls came out as an empty string in Icarus 13, so a run without done printed no reason. A conditional between two string literals, and a lone `$sformatf`, print as expected.

## Cause

Both are gaps in Icarus 13's SystemVerilog support. slang and Yosys accept both constructs.

## Fix

The controller now decodes each control from a one-hot copy of the step, ANDed with a constant mask of the steps that assert it, which Icarus and Yosys both read. The size is unchanged, 180 generic cells against 179. The bench picks the message with an if and an else around two calls of its check task.

## Run

`iverilog -g2012 rtl/keirow_bist.sv` on the first decode, and the bench under a scratch copy of the controller whose counter stops at 14, which printed `FAIL clean done_cycle: ` with nothing after it.
