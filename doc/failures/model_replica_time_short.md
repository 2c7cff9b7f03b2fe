# Model's replica stage short by half or more

## What was seen

On its first runs the model read access 7.6% short of the transistors at tt, 6.9% at ss and 8.2% at ff (1.149 against 1.243 ns, 2.054 against 2.207 ns, 0.914 against 0.996 ns). The block deck of the same runs puts the whole shortfall in the replica stage. Its equation gives 0.090, 0.149 and 0.063 ns, where the replica bitline in the block deck reaches the detector's trip 0.192, 0.316 and 0.151 ns after the replica wordline crosses half VDD. With the measured replica time in place of the equation's, the stages add up to within 1 ps of the block deck's own DOUT. The bitline differential at sense enable has the same fault and reads about twice the block deck's, 322 against 148 mV at tt.

## Cause

The equation lets the 16 replica stacks draw their full current from the moment the replica wordline crosses half VDD. At half VDD the read-wordline device has little overdrive, and the replica bitline moves only once its wordline is near VDD. At tt the bitline fell 0.3 V in the first 154 ps after that crossing, then the other 0.53 V to the trip in 38 ps. The differential grows the same way from the far wordline's crossing.

## Fix

Not made. The model's equations and the meaning of each parameter are fixed by its interface, and the bench measures every parameter as defined there, so the model keeps the shortfall. It stays within the 15% of model_agreement at every corner, with the least room at fs, 10.4% short, where the equation gives 45 ps against 161 ps in the block deck. A term for the wordline's rise from half VDD to the stacks' full current, taken from the block deck as the replica time less the equation's, would close it, and it needs a new parameter in the interface.

## Run

`signoff sim signoff/keirow.toml model --corner tt`, then ss, ff, sf and fs, with the block deck blocks.sp in each run folder.
