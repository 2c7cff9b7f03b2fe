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

With TE high, a write does not pull the low-going write bitline to VSS. Its weak leg, a resistive divider whose lower device is gated by WLEV, holds that bitline at a level set by WWC, and the other bitline stays at VDD. A good cell keeps its state because its pull-up current lifts its storage node above the level, while a cell with an open pull-up flips. The tap string and the legs draw current only while TE is high, about 28 uA for the string and 18 uA for each leg while WEN is high.

| rule | value | run |
|---|---|---|
| TE rises before the rising edge of the first weak-write cycle | at least 20 ns (WLEV settles to a quarter step within 11.2 ns at every corner and code) | `tap_settle` of benches/weakwrite.py, run once at each corner outside signoff, schematic |
| WWL pulse needed by a weak write | about 2.5 ns at ss, the slowest-flipping corner | `minimum_width` of benches/weakwrite.py, run once at each corner outside signoff, schematic |
| WWL pulse of control at the wordline | 3.0 to 3.2 ns at fs, 3.3 to 3.5 ns at ff, 3.9 to 4.2 ns at tt, 6.4 to 6.8 ns at sf, 7.0 to 7.6 ns at ss | weakwrite bench, 30 samples at each corner, schematic |

The WWL pulse of control serves normal and weak writes alike. WWC 0 gives the lowest WLEV, which is the weakest pull on the bitline.

## Trim codes

The codes are chosen per corner by `make trim` and stored in trim/codes.csv, which the benches read.

| corner | SAEC | read margin at the code (mV) | WWC | weak-write window (mV) | good cell lowest high node (mV) | open-pull-up trip (mV) |
|---|---|---|---|---|---|---|
| tt | 0 | 1801.0 | 0 | 528.4 | 1468.2 | 788.5 |
| ss | 0 | 1581.5 | 3 | 456.8 | 1439.0 | 660.2 |
| ff | 0 | 1927.9 | 0 | 1264.1 | 1542.2 | 816.8 |
| sf | 0 | 1497.3 | 0 | 565.9 | 1269.9 | 658.1 |
| fs | 0 | 1951.9 | 0 | 1189.4 | 1643.3 | 836.7 |

The figures come from the nominal cells of the trim search on the schematic. The read margin is the bitline differential at sense enable less the sense amplifier's trip, and it is close to VDD because the bitlines swing nearly fully before sense enable. SAEC therefore only adds delay, and code 0 is chosen at every corner. The weak-write window is the span of bitline level over which a good cell holds while an open-pull-up cell flips. At ff and fs both of its edges lie beyond what the leg can reach, so those two windows are lower bounds.

Access time against SAEC, from `make saec-sweep` on the schematic (doc/records/saec_sweep.txt), at the corner's own temperature:

| SAEC | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| ss, 1.5 V, -20 C (ns) | 2.54 | 2.59 | 2.64 | 2.69 | 2.77 | 2.82 | 2.89 | 2.94 |
| ff, 1.95 V, 85 C (ns) | 1.12 | 1.14 | 1.16 | 1.17 | 1.21 | 1.22 | 1.26 | 1.27 |
