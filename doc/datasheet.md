# keirow datasheet

keirow is a 16-word by 16-bit register file with one read port and one write port, for the line buffer of an image-sensor readout chip. A read and a write of any two words can be made in every cycle of a 50 MHz clock. Every figure below comes from ngspice on the schematic with the estimated wire loads of the plan, since the array is not drawn yet. Each names the run that made it.

## Pins

| pin | direction | meaning |
|---|---|---|
| VDD, VSS | supply | 1.5 to 1.95 V |
| VGND | supply | read-stack rail, 0 V in operation and 100 mV in standby, driven through 10 ohm or less |
| CLK | input | 50 MHz clock |
| RE, RA[3:0] | input | read enable and read address |
| WE, WA[3:0], DIN[15:0] | input | write enable, write address and data |
| DOUT[15:0] | output | read data, held until the next read |
| TE | input | weak-write test enable |
| WWC[2:0] | input | weak-write level code, 0 is the lowest level |
| SAEC[2:0] | input | sense-enable delay code, 0 is the shortest delay |

## Cycle

All inputs are sampled at the rising edge of CLK, with 1.5 ns of setup and 0.3 ns of hold. The read uses the high phase and the write the low phase, so a read and a write of the same word in one cycle return the old data.

- RA and RE pass through latches that are transparent while CLK is low.
- At the rising edge the bitline precharge turns off and the read and replica wordlines rise. The replica fires sense enable, which latches the sense amplifiers and ends the wordlines. DOUT updates within the high phase.
- At the falling edge the bitlines and sense amplifiers precharge, and a self-timed WWL pulse writes the word captured at the rising edge.
- With RE low no read wordline fires and DOUT keeps its last value. With WE low no write wordline fires.

## Weak-write test mode

WEAK_WRITE_SECTION

## Trim codes

The codes are chosen per corner by `make trim` and stored in trim/codes.csv, which the benches read.

TRIM_TABLE
