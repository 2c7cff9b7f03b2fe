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
| P_T_ENABLE_NS | 0.4117 | 0.6966 | 0.3424 | 0.5730 | 0.3514 |
| P_T_WORDLINE_NS | 0.1639 | 0.3136 | 0.1287 | 0.2435 | 0.1372 |
| P_T_LEAD_NS | 0.0276 | 0.0544 | 0.0223 | 0.0368 | 0.0248 |
| P_T_RISE_NS | 0.0988 | 0.1594 | 0.0853 | 0.1404 | 0.0812 |
| P_T_ROW_RISE_NS | 0.1268 | 0.2101 | 0.1091 | 0.1802 | 0.1047 |
| P_T_RELEASE_NS | 0.1063 | 0.2037 | 0.0820 | 0.1511 | 0.0919 |
| P_V_RELEASE_V | 1.7241 | 1.3610 | 1.8978 | 1.3772 | 1.9101 |
| P_C_REPLICA_FF | 24.34 | 23.14 | 25.20 | 24.18 | 24.16 |
| P_V_DETECTOR_V | 0.9692 | 0.6640 | 1.1864 | 0.7499 | 1.0988 |
| P_I_REPLICA_UA | 24.40 | 14.30 | 29.07 | 14.09 | 32.98 |
| P_N_REPLICA_ON | 12 | 12 | 12 | 12 | 12 |
| P_T_SAEC0_NS | 0.1422 | 0.2761 | 0.1089 | 0.2142 | 0.1189 |
| P_T_STEP_NS | 0.0061 | 0.0070 | 0.0055 | 0.0088 | 0.0044 |
| P_T_LATCH_NS | 0.3546 | 0.6598 | 0.2793 | 0.4851 | 0.3119 |
| P_T_DOUT_NS | 0.1163 | 0.2189 | 0.0919 | 0.1709 | 0.0946 |
| P_I_STACK_UA | 25.01 | 14.80 | 29.60 | 14.48 | 33.73 |
| P_I_LEAK_UA | 0.0102 | 0.0084 | 0.0109 | 0.0077 | 0.0111 |
| P_N_ROWS | 16 | 16 | 16 | 16 | 16 |
| P_C_BITLINE_FF | 17.78 | 18.03 | 17.74 | 17.39 | 18.21 |
| P_Q_RISE_FC | 0.341 | 0.356 | 0.293 | 0.285 | 0.397 |
| P_Q_ROW_RISE_FC | 3.212 | 3.261 | 3.123 | 2.526 | 3.736 |
| P_LEVEL0_MV to P_LEVEL7_MV | 677.9 to 600.2 | 962.8 to 470.0 | 741.2 to 675.8 | 587.4 to 520.0 | 714.8 to 628.2 |
| P_FLIP_OPEN_MV | 793.0 | 642.9 | 850.7 | 669.6 | 866.4 |
| P_FLIP_GOOD_MV | 513.1 | 382.7 | 582.3 | 425.3 | 550.3 |

The figures come from the model bench's runs in the CI run of 1201e42 (`.ci/run` in a fresh clone on eight cores of this machine), with twelve replica stacks, the replica's own precharge release and the extracted array's loads. The committed include file holds the same figures as its tt run wrote. The levels are read in the staircase, code 0 in the first weak write after a normal write. At ss that bitline had not settled, so ss's P_LEVEL0_MV of 962.8 mV is a reading while the bitline was still falling, and the model, like the staircase, has the open-pull-up cell first flip at code 1 there.

## Access against transistors

Each corner reads at its own SAEC code from the trim table, chosen for the replica with twelve stacks and its own precharge release. The transistor access is the whole-macro deck of the access bench on the extracted array.

| corner | SAEC | model (ns) | transistors (ns) | error | block deck (ns) |
|---|---|---|---|---|---|
| tt | 0 | 1.372 | 1.363 | 0.66% | 1.374 |
| ss | 0 | 2.488 | 2.471 | 0.67% | 2.490 |
| ff | 0 | 1.095 | 1.091 | 0.37% | 1.099 |
| sf | 0 | 1.948 | 1.934 | 0.74% | 1.951 |
| fs | 1 | 1.172 | 1.166 | 0.55% | 1.174 |

The worst error is 0.74% at sf, with the model 14 ps long. The figures come from the runs that gave the parameters.

`make model-codes` ran the model against the transistors at all eight SAEC codes at tt with 16 replica stacks, before the wordline charge (doc/records/model_codes.txt). The error then stayed between 3.36% and 3.72%, and at every WWC code the model's weak write agreed with the staircase for the good and the open-pull-up cell. It has not been run on the present design.

## Differential at sense enable

The model's differential at SE against the block deck's, from the same runs, with the replica time that sets the model's SE.

| corner | SAEC | model (mV) | block deck (mV) | error | model replica (ns) | block deck replica (ns) |
|---|---|---|---|---|---|---|
| tt | 0 | 146.7 | 147.9 | 0.79% | 0.1831 | 0.1853 |
| ss | 0 | 176.6 | 175.6 | 0.55% | 0.3226 | 0.3246 |
| ff | 0 | 115.2 | 120.1 | 4.12% | 0.1435 | 0.1480 |
| sf | 0 | 142.5 | 141.6 | 0.60% | 0.2611 | 0.2642 |
| fs | 1 | 162.6 | 165.6 | 1.83% | 0.1534 | 0.1556 |

The worst error is 4.12% at ff, where the model's replica stage is 4.5 ps short and its SE comes that much early. Before the model had the replica's precharge release, its replica stage at tt took 0.226 ns against 0.186 ns in the block deck, and it read 206.66 against 148.46 mV, 39.2% over (Model's replica stage long after the replica's own precharge release, in the failure notes). That run was `signoff sim signoff/keirow.toml model --corner tt --out build/x_tt` on the design before the change, with RELEASE saved. The model's differential at SE now follows the block deck's at the trimmed code, within the 15% that model_differential allows.

With the output latches clocked from the falling edge of CLK, the planted fault of the model bench, the transistor access at tt moved to 10.297 ns, past the falling edge. The block deck does not include the top level, so the model stayed at 1.149 ns and the error was 88.84%. That run was `signoff sim signoff/keirow.toml model --corner tt` in a copy of the tree with the fault's patch applied, before the wordline-rise term.

## Read in the cycle after a weak write

In test mode the write drivers hold their pair until the next rising edge. At that edge the low-going write bitline of a weak write returns from the weak level to VDD while the next read's bitlines float, and its coupling to the read bitline beside it takes part of that read's differential. The datasheet forbids a read in the cycle after a weak write. The model flags one: it prints an error with the word and the time, and DOUT goes unknown for that read. The self-test controller leaves an idle cycle after its weak writes, so its bench never meets the error. A short test in the unit tests reads a word in the cycle after a weak write and again after an idle cycle.
