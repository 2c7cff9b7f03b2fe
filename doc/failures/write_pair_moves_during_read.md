# Read margin lost to the write pair moving during the read

## What was seen

Whole-macro reads on the extracted array, with the new write data the inverse of the read data, left a differential at SE of 54.0 mV at tt, 50.5 mV at ff, 97.9 mV at ss, 44.4 mV at sf and 73.8 mV at fs. With the new data equal to the read data it was 212 to 296 mV. The sense bench behind read_margin held both write bitlines at VDD, so it judged a read that the product never makes and still gave 112.2 mV at tt (30 samples of `signoff sim signoff/keirow.toml sense --corner tt` before this change).

We rebuilt the sense bench so that its read edge also moves the column's write pair against the read, through control and a write driver, with the drawn column's wiring from the extraction. Column 15 and row 0 gave these totals.

| Net | Total (fF) |
|---|---|
| RBL15 | 10.83 |
| RBLB15 | 10.77 |
| WBL15 | 9.99 |
| WBLB15 | 9.46 |
| RWL0 | 27.11 |
| WBL15 to RBL15, and WBLB15 to RBLB15 | 0.58 each |

On the old circuit that bench gave a mean margin of 43.3 mV at tt and 42.7 mV at sf, and read_margin of -15.7 mV at tt and -16.4 mV at sf (3 sigma of 30 samples, limit 30 mV).

## Cause

WEN and the data flops change at the rising edge, and the write drivers followed them at once. When the written data changed, each pair swung rail to rail while the read wordline rose and the read bitlines floated. Each swing couples 0.58 fF onto a read bitline of 10.8 fF, about 100 mV at 1.8 V, and the two sides of a pair move in opposite directions, so the differential at SE lost up to twice that. The note "First read wrong at 85 C through write bitline coupling" saw the same path on the first read after power-up, and its VSS shield brought the coupling down to 0.58 fF but could not remove it.

## Fix

Control now makes a write window, WIN, and a normal write drives its bitlines only inside it. Outside the window both pull-ups of each driver hold the pair at VDD, so the pairs stand still through the whole high phase, and at power-up as well, since WIN needs CLKBI.

| Signal | Opens | Closes |
|---|---|---|
| WIN | falling clock (CLKBI, with WEN) | two 0.3 um stages after the write pulse's chain |
| WWLEN | two 0.8 um stages after the falling clock | end of the slow chain from the falling clock, as before |

The delayed start lets the bitline swing before the wordline opens, and it shortens the pulse by the same delay, since the chain still starts at the falling clock. The delayed close keeps the bitline low until the wordline has fallen through the decoder. The write driver enables its sides with WIN or, in test mode, with WEN and TE, through one AOI gate in place of the WEN inverter.

Test mode keeps the old timing. The weak leg sets the low-going bitline through tens of kohm, and turning on 16 legs together kicks the shared WLEV, so the level needs much of the high phase to settle before the write wordline opens. We tried the window in test mode on a copy of the nominal tt weakwrite deck at code 6, with the driver's TE term removed, run in plain ngspice outside signoff. When the wordline rose through 90% of VDD, the low-going bitlines stood at 1.234 V instead of the settled 0.590 V, WLEV was kicked from 1.228 to 1.319 V, and 1 ns later the bitlines were still at 0.89 and 0.92 V. The screen would then judge cells at a level other than the trimmed one for the first nanosecond of its 3.6 ns pulse.

A read in test mode therefore still sees the pair move at the rising edge when the written data change, although the low side only falls to the weak level through the leg. In a copy of one tt sample's sense deck with TE high and WLEV held at 1.234 V, run the same way, the pair moved by 1.50 V during the read and the differential at SE fell from 173 to 127 mV for a 1 and from 151 to 105 mV for a 0.

## Runs

The weakwrite figures below are nominal runs of the final design (`signoff sim signoff/keirow.toml weakwrite --corner X --samples 0`), schematic. Lead is the wordline's rise less the fall of the low-going bitline, and release the bitline's rise less the wordline's fall, both at VDD/2. The last column is the time left between the bitline's return to 90% of VDD and the next rising edge.

| Corner | Lead (ns) | Release (ns) | WWL width (ns) | Write margin (ns) | Left before the edge (ns) |
|---|---|---|---|---|---|
| tt | 0.397 | 0.359 | 3.588 | 3.489 | 4.92 |
| ss | 0.740 | 0.682 | 6.575 | 6.258 | 0.94 |
| fs | 0.302 | 0.332 | 2.817 | 2.723 | 5.92 |

With 30 samples at fs (`--corner fs -j 2`) the bench gave no miss, a WWL width of at least 2.773 ns and a write margin of at least 2.534 ns, against 3.076 and 2.948 ns before the change. The lead was at least 0.293 ns and the release at least 0.301 ns.

With 30 samples at tt and at ss there was no miss either, and the least WWL width and write margin were 3.531 and 3.365 ns at tt and 6.051 and 5.927 ns at ss.

The sense runs used the schematic cells with the extracted array's capacitances, with `signoff sim signoff/keirow.toml sense --corner X -j 2`.

| Circuit | tt read_margin (mV) | sf read_margin (mV) |
|---|---|---|
| Before, new bench | -15.7 | -16.4 |
| After | 94.6 | 76.5 |

After the change WBL less WBLB moved by at most 1.3 mV between the read edge and SE in these runs, against 3.6 V at tt and 3.0 V at sf before, when both sides swung rail to rail. A second draw of 30 samples at tt (`--seed 2`) gave 95.6 mV. After the change the other corners gave 114.3 mV at ss, 67.1 mV at ff and 127.1 mV at fs, each with 30 samples.

The pattern at tt (`signoff sim signoff/keirow.toml pattern --corner tt -j 1`, extracted array) read every bit, and its supply current rose from 255.08 to 289.33 uA, inside the 300 uA limit.

These runs were made before the replica was drawn, with the earlier SAEC codes.

The new bench spreads the margin more than the old one. At tt its standard deviation over 30 samples is 18.8 to 20.1 mV against 15.2 mV, and that of the amplifier's trip 14.5 to 16.4 mV against 12.0 mV, with the mean unchanged. We have not found the cause. Starting the trip runs later moved the trip by under 1 mV on the two draws tried.

The supply current rose because the window toggles the drivers' enable in every write cycle, where WEN had stayed high through a run of writes. By an estimate from the gate widths, not a run, the 16 enable nets and WIN switch about 0.3 pF a cycle, which accounts for most of the 34 uA rise.
