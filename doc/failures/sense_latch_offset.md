# Sense amplifier offset set by the latch nfets

## What was seen

The first readout had latch nfets of 0.84/0.15 um and no reset on the tail nodes XL and XR. Its trip point, searched with the bitlines near VDD, had a sigma of about 27 mV over 12 mismatch samples at tt, against the plan's 20 mV. One sample tripped at -61.5 mV, and its latch nfets differed by 73 mV in threshold while the input pair differed by 3 mV.

## Cause

With the bitlines near VDD the input pair runs at about 1.1 V of overdrive, so its gain over the latch is close to one. A 10 mV threshold shift on one latch nfet moved the trip by 10 mV, the same as on an input device, and the small latch nfets have twice the input pair's mismatch. XL and XR also charged only through the latch nfets during precharge, so each started from VDD less its own nfet's threshold. Making the latch nfets larger without a reset made the offset worse, at up to 55 mV sigma with 4/0.3 um.

## Fix

XL and XR now have their own reset pfets on SAE, and the latch nfets have the input pair's size of 2/0.3 um. The same 12 samples give a sigma of 12.5 mV, which is about the input pair's own mismatch.

## Run

Trip searches of the sense bench on 12 fixed seeds at tt, run through its sample function outside signoff, then `signoff sim signoff/keirow.toml sense --corner tt` with 30 samples (trip sigma 10.9 mV).
