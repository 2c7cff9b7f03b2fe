# Real-number model

The model of keirow is one SystemVerilog module with the macro's logic pins. Its read access is the sum of the stage delays of the read path, and its weak write compares the level of each WWC code with the flip level of the side being pulled down. Its parameters are numbers that the model bench measures on transistors at each corner.

## Model parameters

The model bench runs once at each corner. It measures the read parameters in one block deck with the extracted array's wire loads, takes the weak-write levels from the weakwrite bench's staircase, writes the include file, simulates the model in Icarus, and runs the whole-macro access deck at the same corner and SAEC code. The figure that model_agreement judges is the model's access against the transistors', in percent of the latter.

The block deck holds these circuits side by side in one transient.

- The read path of the access run's two reads, words 6 then 7: control without its unused storage elements, the row drivers of both rows, columns 14 and 15 with all 16 cells and their readouts, and the replica with its drawn row and column. The other rows and columns are gate loads. The enable, wordline, lead, SAEC, latch and DOUT delays come from its second read, from the column whose DOUT comes last.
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

The figures come from `signoff sim signoff/keirow.toml model --corner tt`, then ss and ff, with the extracted array's loads. The bench was run at sf and fs as well, for the access table below. The tt run wrote the committed include file. At ss code 0 pulls the bitline only to 992 mV and the open-pull-up cell first flips at code 1.

## Access against transistors

Each corner reads at its own SAEC code from the trim table. The transistor access is the whole-macro deck of the access bench on the extracted array.

| corner | SAEC | model (ns) | transistors (ns) | error | block deck (ns) |
|---|---|---|---|---|---|
| tt | 1 | 1.149 | 1.243 | 7.58% | 1.250 |
| ss | 2 | 2.054 | 2.207 | 6.94% | 2.220 |
| ff | 0 | 0.914 | 0.996 | 8.21% | 1.002 |
| sf | 0 | 1.683 | 1.763 | 4.51% | 1.776 |
| fs | 2 | 0.945 | 1.055 | 10.39% | 1.061 |

`make model-codes` runs the model against the transistors at all eight SAEC codes at tt. The error stays between 7.18% and 7.61%, and the model's step of 5.6 ps a code is close to the transistors' 5.3 ps (1.2364 ns at code 0 to 1.2738 ns at code 7). At every WWC code the model's weak write agrees with the staircase for the good and the open-pull-up cell, with the good cell holding and the open cell flipping at all eight.

The model is short at every corner by about the replica stage's error, most at fs, where the detector trips at 1.10 V and the equation gives 45 ps against 161 ps in the block deck. Its equation gives half the replica time that the block deck shows, or less, because the stacks reach their full current only once the replica wordline is near VDD (Model's replica stage short by half or more, in the failure notes). The model's bitline differential at SE has the same cause and reads about twice the block deck's, 322 against 148 mV at tt, so it serves for trends and not as a margin.

With the output latches clocked from the falling edge of CLK, the planted fault of the model bench, the transistor access at tt moved to 10.297 ns, past the falling edge. The block deck does not include the top level, so the model stayed at 1.149 ns and the error was 88.84%. That run was `signoff sim signoff/keirow.toml model --corner tt` in a copy of the tree with the fault's patch applied.
