# Weak-write bench's bypass moves the pulse width at fs

## What was seen

With 30 samples at fs (`signoff sim signoff/keirow.toml weakwrite --corner fs --samples 30 -j 1`) the least WWL width fell from 2.773 to 2.614 ns after the write drivers were made smaller, while the nominal width rose from 2.817 to 2.867 ns. Sample by sample, 21 of the 30 widths rose by 4 to 73 ps and 9 fell by 36 to 199 ps, and the standard deviation went from 32 to 96 ps. Within one run the width also changed from cycle to cycle, by up to 212 ps in sample 12 of the old design, although the pulse chain sees the same clock in every cycle.

## Cause

The bench runs with bypass and a 0.2 ns maximum step, which was checked at tt and ss only. We copied the deck of sample 12, old and new, set bypass off and the maximum step to 0.02 ns, and ran it in plain ngspice outside signoff. Every write wordline pulse of the run was then 2.768 to 2.771 ns wide in both designs, against 2.614 to 2.829 ns with bypass. The slow long-channel chain that ends the pulse moves little between steps, so bypass skips it and the fall lands late or early by up to about 0.2 ns.

## Fix

None yet. The figures of weak_write_pulse and write_margin at fs carry an error of up to about 0.2 ns from bypass, both before and after the driver change. Running the weak-write bench without bypass, or with a smaller step at least over the pulse, would remove it at the cost of CI time.
