# Supply current 2% under its limit after the write window

## What was seen

The pattern at tt on the extracted array (`signoff sim signoff/keirow.toml pattern --corner tt`) drew 295.78 uA against the 300 uA limit of supply_current, after the replica change that discharges its bitline with three stacks. That leaves no room for the later weak-write level, which needs about 35 uA under the limit. The energy record made before the replica change put 2.71 pJ of the pattern's 10.55 pJ a cycle in the write drivers, about five times the 0.5 pJ that one 10 fF bitline swing a column needs.

## Cause

The write window made the drivers' enable switch in every write cycle, where it had stood still through a run of writes, and the gates behind it were sized for a 2 um bitline driver. In every write cycle each column charges its enable node ENB, one of its side nodes LOW and LOWB, and its low-going bitline, and WIN charges 16 enable gates.

We split the write drivers' supply by gate group in a copy of the weak-write bench's cells, with control, the tap string and 16 write drivers on 13 fF bitlines with one bitcell row, writing the inverse data in every cycle at tt, run in plain ngspice outside signoff. Per write cycle of all 16 columns it gave these energies.

| part | before (pJ) | after (pJ) |
|---|---|---|
| enable gates, ENB | 0.47 | 0.24 |
| side gates, LOW and LOWB | 0.66 | 0.41 |
| bitline pull-ups, the bitline's charge and the crowbar current | 1.28 | 1.16 |
| control, WIN driver included | 1.89 | 1.71 |

The readout also spent more than a read needs in its output latch and DOUT driver. A copy of one readout column with source-driven PCHB, SE and LCLK and a 20 fF DOUT load, run the same way, gave 0.83 pJ a read for the 16 latches and 0.61 pJ for the DOUT drivers with every DOUT changing, against 1.29 pJ for the sense amplifiers, which set the read margin and were left alone.

## Fix

- Write driver: bitline drivers 1 um in place of 2 um, the NOR and AOI gates 0.84 um pfets and least nfets, and the weak leg's pfet gated by an inverted WEN in place of ENB, which is the same in test mode.
- Control: the WIN driver and its NAND at half their widths, for half the gate load, and the PCHB driver at 4.2/2.1 um for the lighter precharge gates.
- Readout: precharge pfets at least width, the latch's set and reset stacks and output buffers at least width, the QB NAND at 0.84 um and the DOUT driver at 1.26/0.64 um.

The sense amplifier, the pulse chains, the weak leg's switches and resistors and every block outside these three are unchanged.

## Runs

The pattern at tt on the extracted array (`signoff sim signoff/keirow.toml pattern --corner tt`) read every bit and held DOUT, and its supply current fell from 295.78 to 280.08 uA. That is 15.7 uA, or 0.57 pJ a cycle, where the split runs above had promised about 1.2 pJ, so the aim of 265 uA is still missed by 15 uA. The energy bench has not been run on this design, so we do not yet know which block gave less than the split runs.

With 30 samples at fs (`signoff sim signoff/keirow.toml weakwrite --corner fs --samples 30 -j 1`, schematic) the weak-write bench gave no miss, a WWL width of at least 2.614 ns and a write margin of at least 2.505 ns, against 2.773 and 2.534 ns for the old drivers in the same run. The lower least width comes from the bench's bypass, not from the circuit. Without bypass, sample 12 gives 2.770 ns for every pulse in both designs (failure note "Weak-write bench's bypass moves the pulse width at fs"). The nominal runs moved as follows.

| corner | WWL width (ns) | write margin (ns) | lead (ns) | release (ns) |
|---|---|---|---|---|
| tt, before | 3.588 | 3.489 | 0.397 | 0.359 |
| tt, after | 3.617 | 3.492 | 0.315 | 0.411 |
| ss, before | 6.575 | 6.258 | 0.740 | 0.682 |
| ss, after | 6.586 | 6.300 | 0.621 | 0.670 |
| fs, before | 2.817 | 2.723 | 0.302 | 0.332 |
| fs, after | 2.867 | 2.670 | 0.233 | 0.286 |

The before figures at ss and fs are those of the note on the write pair moving during the read, and tt's is a nominal run of this branch before the change. The smaller drivers cost the bitline up to 120 ps of its lead over the wordline, and the wordline's width did not shrink.

With 30 samples at ff (`signoff sim signoff/keirow.toml sense --corner ff --samples 30 -j 1`, schematic with the extracted loads) read_margin was 434.2 mV, with SE about 0.3 ns later than before the replica change and the old SAEC codes. Access at ss on the extracted array (`signoff sim signoff/keirow.toml access --corner ss`) was 2.884 ns at -20 C and 2.895 ns at 85 C, against the 5 ns limit.

## Later attempts

The runs above were made on an intermediate replica with three stacks. On the released replica precharge with twelve stacks the pattern at tt gave 290.49 uA before these resizings and 281.05 uA after them. Two more changes followed, each checked by the same pattern run at tt.

| change | supply current at tt (uA) |
|---|---|
| released replica precharge, before the resizing above | 290.49 |
| the resizing above | 281.05 |
| the read wordline ended sooner after SE: SEB, RWN and RWLEN pulled through the edges that end a read, which cut the read wordline's high time from 838 to 664 ps | 277.23 |
| the write pulse chain's stages at 1.6 um with no gate capacitors, and a smaller LCLK driver | 275.32 |
| the write pulse chain back to its old stages, which the weak-write bench at ss needed (note "Write pulse chain without gate capacitors broke the weak-write bench at ss"), with the weak-write leg's 0.3 um pfet, in the CI run of 1201e42 | 278.03 |

The energy bench on the resized design, before the last two changes, put 2.95 pJ of the pattern's 10.11 pJ a cycle in the readout, 2.89 in the write drivers, 2.05 in clock and control and 1.32 in the replica (`signoff sim signoff/keirow.toml energy --corner tt`). The clock alone costs 0.99 pJ a cycle, and DOUT's 20 fF loads toggling on every read about 0.93 pJ, so about a fifth of the pattern's energy cannot be reached by resizing the macro's own gates. The aim of 265 uA is missed by about 13 uA after these four attempts and stays in signoff/pending. What remains is mostly the read bitlines, which still fall for about 0.35 ns after SE, and the clock tree of 26 storage elements.
