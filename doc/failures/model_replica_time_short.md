# Model's replica stage short by half or more

## What was seen

On its first runs the model read access 7.6% short of the transistors at tt, 6.9% at ss and 8.2% at ff (1.149 against 1.243 ns, 2.054 against 2.207 ns, 0.914 against 0.996 ns). The block deck of the same runs puts the whole shortfall in the replica stage. Its equation gives 0.090, 0.149 and 0.063 ns, where the replica bitline in the block deck reaches the detector's trip 0.192, 0.316 and 0.151 ns after the replica wordline crosses half VDD. With the measured replica time in place of the equation's, the stages add up to within 1 ps of the block deck's own DOUT. The bitline differential at sense enable has the same fault and reads about twice the block deck's, 322 against 148 mV at tt.

## Cause

The equation lets the 16 replica stacks draw their full current from the moment the replica wordline crosses half VDD. At half VDD the read-wordline device has little overdrive, and the replica bitline moves only once its wordline is near VDD. At tt the bitline fell 0.3 V in the first 154 ps after that crossing, then the other 0.53 V to the trip in 38 ps. The differential grows the same way from the far wordline's crossing.

## Fix

The model's interface gained two parameters, P_T_RISE_NS and P_T_ROW_RISE_NS. They are the rises of the replica wordline RWLR and of the far read wordline from half VDD to 90% of VDD, measured on the block deck's second read. The model now takes a stack's current as a ramp from zero at the half crossing to its full value at the 90% crossing. The replica time gains half of RWLR's rise, and the time that the differential grows at full current loses half of the far wordline's. Where the trip or SE comes within the ramp, the model solves the ramp instead.

| corner | SAEC | P_T_RISE_NS | replica, equation before (ns) | replica, model after (ns) | replica, block deck (ns) |
|---|---|---|---|---|---|
| tt | 1 | 0.097 | 0.090 | 0.139 | 0.192 |
| ss | 2 | 0.156 | 0.149 | 0.228 | 0.316 |
| ff | 0 | 0.084 | 0.063 | 0.105 | 0.151 |
| sf | 0 | 0.138 | 0.175 | 0.244 | 0.267 |
| fs | 2 | 0.079 | 0.045 | 0.085 | 0.161 |

| corner | model before (ns) | error before | model after (ns) | transistors (ns) | error after |
|---|---|---|---|---|---|
| tt | 1.149 | 7.58% | 1.197 | 1.243 | 3.72% |
| ss | 2.054 | 6.94% | 2.132 | 2.207 | 3.40% |
| ff | 0.914 | 8.21% | 0.956 | 0.996 | 4.00% |
| sf | 1.683 | 4.51% | 1.752 | 1.763 | 0.60% |
| fs | 0.945 | 10.39% | 0.985 | 1.055 | 6.60% |

The differential at SE moved much less, since the far wordline's ramp takes only 24 mV off it at tt.

| corner | model before (mV) | model after (mV) | block deck (mV) |
|---|---|---|---|
| tt | 322.2 | 298.4 | 148.4 |
| ss | 327.2 | 303.4 | 171.5 |
| ff | 278.7 | 254.0 | 112.7 |
| sf | 302.1 | 283.2 | 137.5 |
| fs | 299.9 | 273.3 | 161.5 |

The access figures before the fix are those of the first runs. The differentials before it are the old equation on the parameters of the runs after it, which are the same apart from the two rises.

## What remains

The ramp takes about half the access error off at tt, ss and ff, and leaves the model short at every corner. The block deck points to charge that the rising wordline couples onto the bitlines through the stacks that are on, which the model has no term for. At tt RWLR lifts the replica bitline to 2.57 V, 0.77 V over VDD, 78 ps after its half crossing, and the stacks must pull it back before they start on the trip. The far read wordline lifts the selected read bitline about 55 mV over the other side of its pair, and just before SE that bitline falls at 1.31 V/ns where P_I_STACK_UA on P_C_BITLINE_FF gives 1.61 V/ns. The model's differential at SE therefore still reads about twice the block deck's and serves for trends, not as a margin. A term for the coupled charge would need another parameter in the interface.

## Run

`signoff sim signoff/keirow.toml model --corner tt --out build/model_rise_tt`, then `--corner ss,ff,sf,fs --out build/model_rise_corners`, with the extracted array's wire loads and the block deck blocks.sp in each run folder. The first runs were the same command without `--out`, before the fix.
