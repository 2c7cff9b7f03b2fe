# Real-number model

The model of keirow is one SystemVerilog module with the macro's logic pins. Its read access is the sum of the stage delays of the read path, and its weak write compares the level of each WWC code with the flip level of the side being pulled down. Its parameters are numbers that the model bench measures on transistors at each corner.

The replica stage is the time the replica stacks take to pull the replica bitline from VDD down to the detector's trip. A stack's current follows its wordline, so the model takes it as growing linearly from zero at the wordline's half crossing to its full value at the 90% crossing, P_T_RISE_NS later. A ramp that ends before the trip adds half its length to the time at full current, C_replica (VDD - V_detector) / (N_on I_replica). Where the trip comes within the ramp, the model solves the ramp for it. The bitline differential at SE grows on the same ramp from the far read wordline's half crossing, over P_T_ROW_RISE_NS.

## Model parameters

The model bench runs once at each corner. It measures the read parameters in one block deck with the extracted array's wire loads, takes the weak-write levels from the weakwrite bench's staircase, writes the include file, simulates the model in Icarus, and runs the whole-macro access deck at the same corner and SAEC code. The figure that model_agreement judges is the model's access against the transistors', in percent of the latter.

The block deck holds these circuits side by side in one transient.

- The read path of the access run's two reads, words 6 then 7: control without its unused storage elements, the row drivers of both rows, columns 14 and 15 with all 16 cells and their readouts, and the replica with its drawn row and column. The other rows and columns are gate loads. The enable, wordline, lead, SAEC, latch and DOUT delays and the rises of RWLR and of the far read wordline come from its second read, the readout delays from the column whose DOUT comes last.
- A second replica at the SAEC code at the far end of the range, on copies of RWLEN and PCHB, which gives the SAEC step.
- The replica block on its bitline with the stacks off, pulled down by 2 uA. The detector's trip is the bitline level where DET crosses half VDD, and the replica capacitance is the charge per volt from 50 mV under VDD down to that trip.
- A readout on a read bitline with its 16 stacks off, pulled down the same way over 250 mV, for the bitline capacitance.
- Two read stacks from the bitcell's devices, a selected one on a slow drain ramp and an unselected one with its storage gate high, for the stack, replica and leakage currents.

The open-pull-up cell's flip level is its Q where Q crosses QB, in the first weak write of the staircase that flips it. The good cell's lies halfway between the highest level that flips it and the lowest that it holds at, over the staircase and one more weak write with WLEV forced to VDD. At tt, ss and ff it holds even there, so its flip level is the level of that run, an upper bound. At sf it flips there at 430.5 mV and holds at code 7's 523.1 mV, which gives 476.8 mV.

| parameter | tt | ss | ff |
|---|---|---|---|
| P_VDD_V | 1.8 | 1.5 | 1.95 |
| P_T_ENABLE_NS | 0.3654 | 0.6187 | 0.3037 |
| P_T_WORDLINE_NS | 0.1610 | 0.3064 | 0.1271 |
| P_T_LEAD_NS | 0.0297 | 0.0574 | 0.0237 |
| P_T_RISE_NS | 0.0966 | 0.1564 | 0.0836 |
| P_T_ROW_RISE_NS | 0.1264 | 0.2097 | 0.1090 |
| P_C_REPLICA_FF | 42.49 | 41.29 | 38.44 |
| P_V_DETECTOR_V | 0.9701 | 0.6717 | 1.186 |
| P_I_REPLICA_UA | 24.40 | 14.31 | 29.07 |
| P_N_REPLICA_ON | 16 | 16 | 16 |
| P_T_SAEC0_NS | 0.1356 | 0.2614 | 0.1037 |
| P_T_STEP_NS | 0.0056 | 0.0065 | 0.0051 |
| P_T_LATCH_NS | 0.3086 | 0.5500 | 0.2504 |
| P_T_DOUT_NS | 0.0821 | 0.1547 | 0.0662 |
| P_I_STACK_UA | 25.01 | 14.80 | 29.60 |
| P_I_LEAK_UA | 0.0102 | 0.0084 | 0.0109 |
| P_N_ROWS | 16 | 16 | 16 |
| P_C_BITLINE_FF | 15.58 | 16.43 | 15.12 |
| P_LEVEL0_MV to P_LEVEL7_MV | 648.5 to 577.4 | 992.0 to 481.3 | 708.7 to 648.0 |
| P_FLIP_OPEN_MV | 778.1 | 647.9 | 849.7 |
| P_FLIP_GOOD_MV | 494.4 | 396.8 | 558.9 |

The figures come from `signoff sim signoff/keirow.toml model --corner tt --out build/model_rise_tt`, then `--corner ss,ff,sf,fs --out build/model_rise_corners`, with the extracted array's loads. The sf and fs runs serve the access table below. The tt run wrote the committed include file. The parameters other than the two rises are the same as in the bench's runs before the rise term. At ss code 0 pulls the bitline only to 992 mV and the open-pull-up cell first flips at code 1.

## Access against transistors

Each corner reads at its own SAEC code from the trim table. The transistor access is the whole-macro deck of the access bench on the extracted array.

| corner | SAEC | model (ns) | transistors (ns) | error | block deck (ns) |
|---|---|---|---|---|---|
| tt | 1 | 1.197 | 1.243 | 3.72% | 1.250 |
| ss | 2 | 2.132 | 2.207 | 3.40% | 2.220 |
| ff | 0 | 0.956 | 0.996 | 4.00% | 1.002 |
| sf | 0 | 1.752 | 1.763 | 0.60% | 1.776 |
| fs | 2 | 0.985 | 1.055 | 6.60% | 1.061 |

The access figures come from the runs that gave the parameters, on the model with the wordline-rise term.

`make model-codes` runs the model against the transistors at all eight SAEC codes at tt (doc/records/model_codes.txt), on the model with the wordline-rise term. The error stays between 3.36% and 3.72%, and the model's step of 5.7 ps a code is close to the transistors' 5.3 ps (1.2364 ns at code 0 to 1.2738 ns at code 7). Before the term the same run gave 7.18% to 7.61%. At every WWC code the model's weak write agrees with the staircase for the good and the open-pull-up cell, with the good cell holding and the open cell flipping at all eight.

The model is still short at every corner, most at fs, 6.60%, where the block deck's replica time is 0.161 ns and the model's 0.085 ns. The wordline-rise term lengthens the replica stage, but the model's replica time stays under the block deck's, 0.139 against 0.192 ns at tt. The block deck shows the rising wordline coupling charge onto the bitlines through the stacks that are on, and the model has no term for it (Model's replica stage short by half or more, in the failure notes). The model's bitline differential at SE has the same fault and reads about twice the block deck's, so it serves for trends and not as a margin.

| corner | SAEC | model differential (mV) | block deck differential (mV) |
|---|---|---|---|
| tt | 1 | 298.4 | 148.4 |
| ss | 2 | 303.4 | 171.5 |
| ff | 0 | 254.0 | 112.7 |
| sf | 0 | 283.2 | 137.5 |
| fs | 2 | 273.3 | 161.5 |

With the output latches clocked from the falling edge of CLK, the planted fault of the model bench, the transistor access at tt moved to 10.297 ns, past the falling edge. The block deck does not include the top level, so the model stayed at 1.149 ns and the error was 88.84%. That run was `signoff sim signoff/keirow.toml model --corner tt` in a copy of the tree with the fault's patch applied, before the wordline-rise term.
