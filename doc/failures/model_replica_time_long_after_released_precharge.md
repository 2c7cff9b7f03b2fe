# Model's replica stage long after the replica's own precharge release

## What was seen

Once the replica's precharge was released by its own gate, with twelve stacks on, the model bench at tt failed model_differential. The model read 206.66 mV at SE against the block deck's 148.46 mV, 39.2% over, while its access stayed within model_agreement. Its replica time was 0.226 ns against 0.186 ns in the block deck, so its SE came 40 ps late and the read bitline had moved further.

## Cause

The model's equation had the stacks pull RBLR from VDD to the detector's trip over P_C_REPLICA_FF, and took back a charge P_Q_RISE_FC that each stack had shed onto the bitline as its wordline rose. Both fitted a replica whose precharge let go before the wordline started. Now the precharge holds RBLR until RELEASE rises, 106 ps after RWLR's half crossing at tt, 8 ps after RWLR's 90% crossing.

- The stack sheds its charge while the precharge is on, and the precharge returns it to VDD. The probed stack drew 0.83 fC net from the clock to the trip, against 1.60 fC from the release to the trip, so the fitted charge term no longer matched what the bitline lost.
- RBLR peaked 0.17 V over VDD and had come down to 1.72 V by the release, so the discharge does not start from VDD.
- The capacitance was taken from RWLR's 90% crossing to the trip, a window that holds RELEASE's rise with the precharge still feeding RBLR. It gave 26.18 fF where the same probe gives 24.33 fF once RELEASE has passed 90% of VDD.

With those figures the equation asked the twelve stacks for 21.7 fC where they drew 9.9 fC from the clock, and the fitted term could not close the gap.

## Fix

The model bench saves RELEASE in the block deck and measures two new parameters, P_T_RELEASE_NS from RWLR's half crossing to RELEASE's, and P_V_RELEASE_V, RBLR at that moment. The model's replica time is now the release plus a discharge from P_V_RELEASE_V to the trip by the stacks on their ramp. P_C_REPLICA_FF comes from RELEASE's 90% crossing to the trip, and P_Q_RISE_FC is the stacks' shortfall against the ramp from the release to the trip only, 0.34 fC a stack at tt. The equation and the reasons for keeping the charge term are in Real-number model, section Replica release.

| corner | SAEC | model replica (ns) | block deck replica (ns) | model differential (mV) | block deck (mV) | error |
|---|---|---|---|---|---|---|
| tt | 0 | 0.1825 | 0.1857 | 146.35 | 148.46 | 1.42% |
| ss | 0 | 0.3226 | 0.3246 | 177.20 | 175.81 | 0.79% |
| ff | 0 | 0.1434 | 0.1479 | 115.44 | 120.32 | 4.05% |
| sf | 0 | 0.2611 | 0.2645 | 142.77 | 142.20 | 0.40% |
| fs | 1 | 0.1539 | 0.1560 | 163.28 | 165.94 | 1.61% |

Access stays within 0.45% of the transistors at every corner, worst at sf.

## Run

Before the fix, `signoff sim signoff/keirow.toml model --corner tt --out build/x_tt` on e279c29 with RELEASE added to the saved nodes. After it, `signoff sim signoff/keirow.toml model --corner CORNER --out build/m2_CORNER` at each corner.
