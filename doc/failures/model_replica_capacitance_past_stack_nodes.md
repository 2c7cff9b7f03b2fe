# Replica capacitance taken past the stack nodes of the stacks that are on

## What was seen

With the wordline-charge term in the model, its replica time at tt came out 0.470 ns against 0.435 ns in the block deck, 8% long, where before the term it had been 16% short. The replica capacitance that the bench measured, 27.83 fF at tt, was larger than the read itself showed. The three replica stacks drew 20.8 fC by the trip while the replica bitline fell 0.84 V from VDD to the detector's trip, about 24.7 fF.

## Cause

The bench took the replica capacitance from a slow 2 uA pull on the replica bitline with the column's stacks off, down to the trip at 0.96 V. The three stacks that are on have their storage gate at VDD, and with their wordline low their stack nodes float at about 1.12 V, a threshold under VDD. Once the pull takes the bitline below that level the stack nodes and the channels of the 2 um devices join the bitline, and the capacitance rises. In a read those stacks hold their stack nodes near VGND, so that charge is not there. With 16 stacks on it had been a smaller share of the replica's load.

## Fix

The replica capacitance now comes from the read in the block deck. A replica stack sits on copies of RWLR and RBLR and draws its current through a probe. The capacitance is the number of stacks on times the charge that this stack draws from RWLR's 90% crossing to the trip, over the replica bitline's fall across the same time. It gives 24.33 fF at tt, and the model's replica time is 0.430 ns against the block deck's 0.435 ns. The detector's trip still comes from the slow pull, which reaches it well apart from any read.

We also checked that the count of stacks on is what the access run simulates. P_N_REPLICA_ON comes from COLUMN_DISCHARGING_ROWS in the netlist generator, and the extracted array of the tt run holds three 2 um devices on RBLR with their gate on VDD and 13 with it on VSS.

## Run

`signoff sim signoff/keirow.toml model --corner tt --out build/model_tt`, with the block deck's figures read again from build/model_tt/spec/model/tt/blocks/blocks.data before and after the change.
