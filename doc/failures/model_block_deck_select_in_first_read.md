# Block deck's first read cut short at ss

## What was seen

With three replica stacks the model bench failed at ss. The output latch of column 14 did not move on the second read, whose parameters the bench takes, because DOUT already held word 7 from the first read. In the first read both columns' bitlines started to fall for word 6 and then turned, and SE came 2.2 ns after the edge.

## Cause

The block deck drove each row's predecoded select straight from the address pins, which change 1 ns after the edge for the next cycle. In the macro control's read address latches are transparent only while CLK is low, so the decoder holds the address through the high phase. At ss the first read's wordline rises about 1.0 ns after the edge, so row 6 was deselected almost at once and row 7 read in its place. With the old replica SE came about 0.6 ns earlier and row 6's lead was enough.

## Fix

The select now follows the address at the falling clock, where control's latches open. Only the first read changes, since the second read's address does not move after its edge. The ss run then passed its checks on both words, with a block-deck access of 2.769 ns.

## Run

`signoff sim signoff/keirow.toml model --corner ss --out build/model_ss`, with the first read's nets printed from a copy of its block deck.
