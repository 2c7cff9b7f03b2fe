# Real-number model

The model of keirow is one SystemVerilog module with the macro's logic pins. Its read access is the sum of the stage delays of the read path, and its weak write compares the level of each WWC code with the flip level of the side being pulled down. Its parameters are numbers that the model bench measures on transistors at each corner.

The replica stage is the time the replica stacks take to pull the replica bitline from VDD down to the detector's trip. A stack's current follows its wordline, so the model takes it as growing linearly from zero at the wordline's half crossing to its full value at the 90% crossing, P_T_RISE_NS later. A ramp that ends before the trip adds half its length to the time at full current. Where the trip comes within the ramp, the model solves the ramp for it. The bitline differential at SE grows on the same ramp from the far read wordline's half crossing, over P_T_ROW_RISE_NS.

## Wordline charge

As a read wordline rises, the stack node under the 2 um storage-gated device falls from a threshold under VDD to VGND, and the device's channel forms. The device first pushes charge back onto its bitline, which lifts the bitline above VDD, and in a cell the storage node that gates it dips by about 0.3 V at tt in the block deck before its pull-up restores it. A stack therefore reaches its full current later than its wordline, and by any moment after that it has drawn a charge Q less than the ramp gives. The replica's N_on stacks must take off N_on Q_rise on top of the replica bitline's own charge to the trip, so its time at full current is

    t_full = (C_replica (VDD - V_detector) + N_on Q_rise) / (N_on I_replica)

and the ramp adds to it as before. On a read bitline the selected stack has drawn I_net t_row - Q_row by SE, where t_row is its time at full current from the far wordline and I_net is P_I_STACK_UA less the leakage of the column's other 15 cells. The differential at SE is then

    dV = (I_net t_row - Q_row) / C_bitline.

The charges are P_Q_RISE_FC and P_Q_ROW_RISE_FC, and the model's functions t_replica and differential_mv hold both equations.

## Model parameters

The model bench runs once at each corner. It measures the read parameters in one block deck with the extracted array's wire loads, takes the weak-write levels from the weakwrite bench's staircase, writes the include file, simulates the model in Icarus, and runs the whole-macro access deck at the same corner and SAEC code. The figure that model_agreement judges is the model's access against the transistors', in percent of the latter. The figure that model_differential judges is the model's differential at SE against the block deck's, in percent of the latter, from the same run.

The block deck holds these circuits side by side in one transient.

- The read path of the access run's two reads, words 6 then 7: control without its unused storage elements, the row drivers of both rows, columns 14 and 15 with all 16 cells and their readouts, and the replica with its drawn row and column. The other rows and columns are gate loads. Each row's select follows the address at the falling clock, where control's read address latches open. Zero-volt probes sit in both read bitlines of each column's cell in row 7. The enable, wordline, lead, SAEC, latch and DOUT delays, the rises of RWLR and of the far read wordline, and the read's charge and capacitance come from its second read, the readout delays from the column whose DOUT comes last.
- A second replica at the SAEC code at the far end of the range, on copies of RWLEN and PCHB, which gives the SAEC step.
- One replica stack on copies of RWLR and RBLR, with a probe for its current.
- The replica block on its bitline with the stacks off, pulled down by 2 uA. The detector's trip is the bitline level where DET crosses half VDD.
- Two read stacks from the bitcell's devices, a selected one on a slow drain ramp and an unselected one with its storage gate high, for the stack, replica and leakage currents.

P_Q_RISE_FC is the charge that the ramp at P_I_REPLICA_UA gives from RWLR's half crossing to the trip, less what the probed replica stack drew by then. P_Q_ROW_RISE_FC is the same for the selected cell from the far wordline's half crossing to SE, at I_net, with the charge drawn from its pair's other side taken off, in the column with the least differential. P_C_REPLICA_FF is N_on times the charge that the replica stack draws from RWLR's 90% crossing to the trip, over the replica bitline's fall across that time. P_C_BITLINE_FF is the charge that the selected cell draws from the far wordline's 90% crossing to SE, over the growth of the differential. Both capacitances are taken in the read because the stacks that are on hold their stack nodes near VGND there. A slow pull past about 1.1 V would bring in the floating stack nodes of the cells whose storage gate is high, which overstated the replica's by 14% at tt. P_N_REPLICA_ON is the count of replica stacks on in the netlist generator, and the extracted array holds the same three.

The charges are taken at the trimmed code's own trip and SE. At that code the model draws the charge that the block deck's cell drew, and its error lies in the capacitance and in the time to SE. At other codes the differential grows at I_net over C_bitline, which lies within 6% of the block deck's rate from 150 to 50 ps before SE's half crossing.

The open-pull-up cell's flip level is its Q where Q crosses QB, in the first weak write of the staircase that flips it. The good cell's lies halfway between the highest level that flips it and the lowest that it holds at, over the staircase and one more weak write with WLEV forced to VDD. Where it holds even there, its flip level is the level of that run, an upper bound.

| parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| P_VDD_V | 1.8 | 1.5 | 1.95 | 1.5 | 1.95 |
| P_T_ENABLE_NS | 0.3654 | 0.6184 | 0.3038 | 0.5046 | 0.3140 |
| P_T_WORDLINE_NS | 0.1614 | 0.3074 | 0.1272 | 0.2398 | 0.1356 |
| P_T_LEAD_NS | 0.0295 | 0.0569 | 0.0237 | 0.0392 | 0.0255 |
| P_T_RISE_NS | 0.0943 | 0.1533 | 0.0814 | 0.1346 | 0.0778 |
| P_T_ROW_RISE_NS | 0.1262 | 0.2101 | 0.1088 | 0.1798 | 0.1041 |
| P_C_REPLICA_FF | 24.33 | 23.93 | 24.84 | 23.81 | 24.78 |
| P_V_DETECTOR_V | 0.9605 | 0.6203 | 1.1800 | 0.7423 | 1.0914 |
| P_I_REPLICA_UA | 24.39 | 14.27 | 29.06 | 14.08 | 32.98 |
| P_N_REPLICA_ON | 3 | 3 | 3 | 3 | 3 |
| P_Q_RISE_FC | 2.529 | 2.481 | 2.534 | 1.949 | 2.968 |
| P_T_SAEC0_NS | 0.1881 | 0.3759 | 0.1335 | 0.2776 | 0.1601 |
| P_T_STEP_NS | 0.0096 | 0.0099 | 0.0087 | 0.0142 | 0.0073 |
| P_T_LATCH_NS | 0.3040 | 0.5447 | 0.2430 | 0.4329 | 0.2600 |
| P_T_DOUT_NS | 0.0825 | 0.1548 | 0.0655 | 0.1214 | 0.0668 |
| P_I_STACK_UA | 25.01 | 14.80 | 29.60 | 14.48 | 33.73 |
| P_I_LEAK_UA | 0.0102 | 0.0084 | 0.0109 | 0.0077 | 0.0111 |
| P_N_ROWS | 16 | 16 | 16 | 16 | 16 |
| P_C_BITLINE_FF | 17.95 | 18.32 | 17.93 | 17.86 | 18.29 |
| P_Q_ROW_RISE_FC | 3.534 | 3.648 | 3.360 | 2.774 | 4.110 |
| P_LEVEL0_MV to P_LEVEL7_MV | 648.5 to 577.4 | 992.0 to 481.3 | 708.7 to 648.0 | 591.3 to 523.1 | 672.6 to 595.4 |
| P_FLIP_OPEN_MV | 778.1 | 647.9 | 849.7 | 672.2 | 846.0 |
| P_FLIP_GOOD_MV | 494.4 | 396.8 | 558.9 | 476.8 | 522.0 |

The figures come from `signoff sim signoff/keirow.toml model --corner CORNER --out build/model_CORNER` at each corner, with three replica stacks and the extracted array's loads. The tt run wrote the committed include file. At ss code 0 pulls the bitline only to 992 mV and the open-pull-up cell first flips at code 1.

## Access against transistors

Each corner reads at its own SAEC code from the trim table, which still holds the codes chosen for the replica with 16 stacks. The transistor access is the whole-macro deck of the access bench on the extracted array.

| corner | SAEC | model (ns) | transistors (ns) | error | block deck (ns) |
|---|---|---|---|---|---|
| tt | 1 | 1.541 | 1.551 | 0.62% | 1.546 |
| ss | 2 | 2.763 | 2.789 | 0.95% | 2.769 |
| ff | 0 | 1.220 | 1.224 | 0.28% | 1.223 |
| sf | 0 | 2.209 | 2.214 | 0.24% | 2.209 |
| fs | 2 | 1.295 | 1.308 | 0.98% | 1.301 |

The worst error is 0.98% at fs. The figures come from the runs that gave the parameters.

`make model-codes` ran the model against the transistors at all eight SAEC codes at tt with 16 replica stacks, before the wordline charge (doc/records/model_codes.txt). The error then stayed between 3.36% and 3.72%, and at every WWC code the model's weak write agreed with the staircase for the good and the open-pull-up cell. It has not been run on the present design.

## Differential at sense enable

The model's differential at SE against the block deck's, from the same runs, with the replica time that sets the model's SE.

| corner | SAEC | model (mV) | block deck (mV) | error | model replica (ns) | block deck replica (ns) |
|---|---|---|---|---|---|---|
| tt | 1 | 543.9 | 548.9 | 0.92% | 0.430 | 0.435 |
| ss | 2 | 582.7 | 584.4 | 0.28% | 0.742 | 0.748 |
| ff | 0 | 473.5 | 476.5 | 0.64% | 0.347 | 0.350 |
| sf | 0 | 472.9 | 469.4 | 0.74% | 0.633 | 0.633 |
| fs | 2 | 585.1 | 594.6 | 1.61% | 0.344 | 0.350 |

The worst error is 1.61% at fs. Before the wordline charge, with both capacitances from slow pulls, the model read 752.0 against 554.6 mV at tt and 787.0 against 596.1 mV at fs, and its replica time was 16% short at tt (Model's differential a third over the block deck's, in the failure notes). The model's differential at SE now follows the block deck's at the trimmed code, within the 15% that model_differential allows.

With the output latches clocked from the falling edge of CLK, the planted fault of the model bench, the transistor access at tt moved to 10.297 ns, past the falling edge. The block deck does not include the top level, so the model stayed at 1.149 ns and the error was 88.84%. That run was `signoff sim signoff/keirow.toml model --corner tt` in a copy of the tree with the fault's patch applied, before the wordline-rise term.

## Read in the cycle after a weak write

In test mode the write drivers hold their pair until the next rising edge. At that edge the low-going write bitline of a weak write returns from the weak level to VDD while the next read's bitlines float, and its coupling to the read bitline beside it takes part of that read's differential. The datasheet forbids a read in the cycle after a weak write. The model flags one: it prints an error with the word and the time, and DOUT goes unknown for that read. The self-test controller leaves an idle cycle after its weak writes, so its bench never meets the error. A short test in the unit tests reads a word in the cycle after a weak write and again after an idle cycle.
