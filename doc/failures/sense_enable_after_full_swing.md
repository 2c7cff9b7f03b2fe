# Sense enable waited for a full bitline swing

## What was seen

In the sense bench at tt the far wordline crossed VDD/2 0.19 ns after RWLEN, the replica bitline 0.30 ns and SE 0.63 ns, when the bitlines had moved by 1.80 V. At ss the same times were 0.36, 0.57 and 1.19 ns, and SE took 0.38 ns to rise from 10% to 90% of VDD. The SAEC search chose code 0 at every corner, with margins between 1.50 and 1.95 V, so the trim could only slow a read.

## Cause

Two replica stacks bring the replica bitline to the detector when a real bitline has already moved by about 400 mV. Five inversions followed, with a minimum detector, a 0.42 um pull-down on the SAEC node and a 6 um SE pfet on the SAE and LCLK gates of 16 readouts and the 20 fF wire. At ss the detector alone took 0.15 ns and the SE driver 0.22 ns.

## Fix

- Eight replica stacks and a detector skewed high, so the replica crosses when a real bitline has moved by about 70 mV at ss and 120 mV at tt.
- Three inversions from the replica bitline to SE, which is the fewest that give a rising SE.
- The SAEC capacitors moved to the rising detector output, with a 0.7/0.5 um unit, for steps of 8 to 14 ps.
- A 20 um SE pfet driven by a 3 um pull-down, so SE rises in about 0.13 ns at ss.

SE now comes 0.40 ns after RWLEN at tt and 0.75 ns at ss. The bitline differential at SE is still 1.17 to 1.38 V (see saec_code_zero_meets_target.md).

## Run

`signoff sim signoff/keirow.toml sense --corner X --samples 0` at all five corners, with the waveforms of the same deck probed in a scratch copy outside signoff.
