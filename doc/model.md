# Real-number model

The model of keirow is one SystemVerilog module with the macro's logic pins. Its read access is the sum of the stage delays of the read path, and its weak write compares the level of each WWC code with the flip level of the side being pulled down. Its parameters are numbers that the model bench measures on transistors at each corner.

The replica stage is the time from the replica wordline RWLR crossing half VDD to the replica bitline RBLR reaching the detector's trip. A stack's current follows its wordline, so the model takes it as growing linearly from zero at the wordline's half crossing to its full value at the 90% crossing, P_T_RISE_NS later. A ramp that ends before the trip adds half its length to the time at full current. Where the trip comes within the ramp, the model solves the ramp for it. The bitline differential at SE grows on the same ramp from the far read wordline's half crossing, over P_T_ROW_RISE_NS.

## Replica release

The replica's precharge pfet is gated by RELEASE, which rises about two gate delays after RWLR has passed the release gate's threshold. Until then the precharge holds RBLR near VDD and returns to VDD the charge that the replica's stacks shed onto it as their stack nodes fall, and what they draw. The replica time is therefore P_T_RELEASE_NS, from RWLR's half crossing to RELEASE's, plus a discharge of RBLR from its level at the release, P_V_RELEASE_V, to the detector's trip by the N_on stacks on their ramp. The stacks have drawn the ramp's charge up to the release, and the trip comes where they have drawn

    Q_ramp(t_release) + (C_replica (V_release - V_detector) + N_on Q_rise) / N_on

of it, with Q_ramp(t) the charge of the ramp at I_replica by a time t after RWLR's half crossing. Where the release comes after RWLR's 90% crossing, as at tt, ss, sf and fs, that is a discharge of

    t_full = (C_replica (V_release - V_detector) + N_on Q_rise) / (N_on I_replica)

at full current after the release. At ff the release comes 3 ps before the 90% crossing, and the model solves the ramp.

We keep a charge term for the replica, but it no longer stands for the wordline's charge, which the precharge takes. After the release the stacks draw about 18% less than P_I_REPLICA_UA at tt and fs, which is measured on a settled stack with its wordline at VDD, while RWLR is still 2 to 7% under VDD at tt. Q_rise is that shortfall from the release to the trip, 0.34 fC a stack at tt against 1.60 fC drawn. Without it the equation puts the replica stage 9% short of the block deck at tt and fs.

## Wordline charge

As a read wordline rises, the stack node under the 2 um storage-gated device falls from a threshold under VDD to VGND, and the device's channel forms. The device first pushes charge back onto its bitline, which lifts the bitline above VDD, and in a cell the storage node that gates it dips by about 0.3 V at tt in the block deck before its pull-up restores it. A read bitline has no precharge on through the read, so its selected stack has drawn I_net t_row - Q_row by SE, where t_row is its time at full current from the far wordline and I_net is P_I_STACK_UA less the leakage of the column's other 15 cells. The differential at SE is then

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

P_T_RELEASE_NS runs from RWLR's half crossing to RELEASE's in the second read, and P_V_RELEASE_V is RBLR at RELEASE's half crossing. P_Q_RISE_FC is the charge that the ramp at P_I_REPLICA_UA gives from the release to the trip, less what the probed replica stack drew over that time. P_Q_ROW_RISE_FC is the same for the selected cell from the far wordline's half crossing to SE, at I_net, with the charge drawn from its pair's other side taken off, in the column with the least differential. P_C_REPLICA_FF is N_on times the charge that the replica stack draws from RELEASE's 90% crossing to the trip, over the replica bitline's fall across that time. The precharge still feeds RBLR while RELEASE rises, and a window from RWLR's 90% crossing or from RELEASE's half crossing gives 5 to 8% more at tt. P_C_BITLINE_FF is the charge that the selected cell draws from the far wordline's 90% crossing to SE, over the growth of the differential. Both capacitances are taken in the read because the stacks that are on hold their stack nodes near VGND there. A slow pull past about 1.1 V would bring in the floating stack nodes of the cells whose storage gate is high. P_N_REPLICA_ON is the count of replica stacks on in the netlist generator, twelve.

The charges are taken at the trimmed code's own trip and SE. At that code the model draws the charge that the block deck's cell drew, and its error lies in the capacitance and in the time to SE. At other codes the differential grows at I_net over C_bitline, which lies within 6% of the block deck's rate from 150 to 50 ps before SE's half crossing.

The open-pull-up cell's flip level is its Q where Q crosses QB, in the first weak write of the staircase that flips it. The good cell's lies halfway between the highest level that flips it and the lowest that it holds at, over the staircase and one more weak write with WLEV forced to VDD. Where it holds even there, its flip level is the level of that run, an upper bound.

| parameter | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| P_VDD_V | 1.8 | 1.5 | 1.95 | 1.5 | 1.95 |
| P_T_ENABLE_NS | 0.3655 | 0.6185 | 0.3038 | 0.5047 | 0.3141 |
| P_T_WORDLINE_NS | 0.1630 | 0.3100 | 0.1285 | 0.2420 | 0.1364 |
| P_T_LEAD_NS | 0.0279 | 0.0543 | 0.0222 | 0.0368 | 0.0246 |
| P_T_RISE_NS | 0.0985 | 0.1594 | 0.0852 | 0.1402 | 0.0812 |
| P_T_ROW_RISE_NS | 0.1263 | 0.2101 | 0.1089 | 0.1800 | 0.1046 |
| P_T_RELEASE_NS | 0.1061 | 0.2036 | 0.0817 | 0.1506 | 0.0919 |
| P_V_RELEASE_V | 1.7189 | 1.3621 | 1.9010 | 1.3783 | 1.9133 |
| P_C_REPLICA_FF | 24.33 | 23.14 | 25.16 | 24.21 | 24.27 |
| P_V_DETECTOR_V | 0.9692 | 0.6640 | 1.1864 | 0.7499 | 1.0988 |
| P_I_REPLICA_UA | 24.40 | 14.30 | 29.07 | 14.09 | 32.98 |
| P_N_REPLICA_ON | 12 | 12 | 12 | 12 | 12 |
| P_T_SAEC0_NS | 0.1435 | 0.2769 | 0.1092 | 0.2140 | 0.1188 |
| P_T_STEP_NS | 0.0060 | 0.0070 | 0.0055 | 0.0090 | 0.0044 |
| P_T_LATCH_NS | 0.3197 | 0.5836 | 0.2519 | 0.4467 | 0.2775 |
| P_T_DOUT_NS | 0.1162 | 0.2189 | 0.0929 | 0.1705 | 0.0953 |
| P_I_STACK_UA | 25.01 | 14.80 | 29.60 | 14.48 | 33.73 |
| P_I_LEAK_UA | 0.0102 | 0.0084 | 0.0109 | 0.0077 | 0.0111 |
| P_N_ROWS | 16 | 16 | 16 | 16 | 16 |
| P_C_BITLINE_FF | 17.92 | 18.05 | 17.75 | 17.33 | 18.25 |
| P_Q_RISE_FC | 0.344 | 0.356 | 0.294 | 0.288 | 0.398 |
| P_Q_ROW_RISE_FC | 3.218 | 3.262 | 3.128 | 2.528 | 3.740 |
| P_LEVEL0_MV to P_LEVEL7_MV | 648.4 to 577.4 | 1007.8 to 481.5 | 708.3 to 647.8 | 588.9 to 523.2 | 672.0 to 595.3 |
| P_FLIP_OPEN_MV | 782.2 | 648.1 | 836.8 | 670.8 | 846.1 |
| P_FLIP_GOOD_MV | 494.3 | 396.3 | 558.6 | 430.4 | 522.0 |

The figures come from `signoff sim signoff/keirow.toml model --corner CORNER --out build/m2_CORNER` at each corner, with twelve replica stacks, the replica's own precharge release and the extracted array's loads. The tt run wrote the committed include file. The levels are read in the staircase, code 0 in the first weak write after a normal write. At ss that bitline had not settled, so ss's P_LEVEL0_MV of 1007.8 mV is a reading while the bitline was still falling, and the model, like the staircase, has the open-pull-up cell first flip at code 1 there.

## Access against transistors

Each corner reads at its own SAEC code from the trim table, chosen for the replica with twelve stacks and its own precharge release. The transistor access is the whole-macro deck of the access bench on the extracted array.

| corner | SAEC | model (ns) | transistors (ns) | error | block deck (ns) |
|---|---|---|---|---|---|
| tt | 0 | 1.290 | 1.285 | 0.35% | 1.294 |
| ss | 0 | 2.330 | 2.321 | 0.38% | 2.333 |
| ff | 0 | 1.030 | 1.030 | 0.00% | 1.034 |
| sf | 0 | 1.839 | 1.831 | 0.45% | 1.842 |
| fs | 1 | 1.101 | 1.096 | 0.42% | 1.103 |

The worst error is 0.45% at sf, with the model 8 ps long. The figures come from the runs that gave the parameters.

`make model-codes` ran the model against the transistors at all eight SAEC codes at tt with 16 replica stacks, before the wordline charge (doc/records/model_codes.txt). The error then stayed between 3.36% and 3.72%, and at every WWC code the model's weak write agreed with the staircase for the good and the open-pull-up cell. It has not been run on the present design.

## Differential at sense enable

The model's differential at SE against the block deck's, from the same runs, with the replica time that sets the model's SE.

| corner | SAEC | model (mV) | block deck (mV) | error | model replica (ns) | block deck replica (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 146.3 | 148.5 | 1.42% | 0.1825 | 0.1857 |
| ss | 0 | 177.2 | 175.8 | 0.79% | 0.3226 | 0.3246 |
| ff | 0 | 115.4 | 120.3 | 4.05% | 0.1434 | 0.1479 |
| sf | 0 | 142.8 | 142.2 | 0.40% | 0.2611 | 0.2645 |
| fs | 1 | 163.3 | 165.9 | 1.61% | 0.1539 | 0.1560 |

The worst error is 4.05% at ff, where the model's replica stage is 4.5 ps short and its SE comes that much early. Before the model had the replica's precharge release, its replica stage at tt took 0.226 ns against 0.186 ns in the block deck, and it read 206.66 against 148.46 mV, 39.2% over (Model's replica stage long after the replica's own precharge release, in the failure notes). That run was `signoff sim signoff/keirow.toml model --corner tt --out build/x_tt` on the design before the change, with RELEASE saved. The model's differential at SE now follows the block deck's at the trimmed code, within the 15% that model_differential allows.

With the output latches clocked from the falling edge of CLK, the planted fault of the model bench, the transistor access at tt moved to 10.297 ns, past the falling edge. The block deck does not include the top level, so the model stayed at 1.149 ns and the error was 88.84%. That run was `signoff sim signoff/keirow.toml model --corner tt` in a copy of the tree with the fault's patch applied, before the wordline-rise term.

## Read in the cycle after a weak write

In test mode the write drivers hold their pair until the next rising edge. At that edge the low-going write bitline of a weak write returns from the weak level to VDD while the next read's bitlines float, and its coupling to the read bitline beside it takes part of that read's differential. The datasheet forbids a read in the cycle after a weak write. The model flags one: it prints an error with the word and the time, and DOUT goes unknown for that read. The self-test controller leaves an idle cycle after its weak writes, so its bench never meets the error. A short test in the unit tests reads a word in the cycle after a weak write and again after an idle cycle.
