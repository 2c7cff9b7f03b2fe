# Weak leg as a plain current sink

## What was seen

The first weak leg was an nfet current sink whose gate was WLEV, sized so that a good cell's pull-up current (25 uA at tt, 8 uA at ss and 39 uA at fs, from a DC sweep of a sink on WBL with the wordline open) would beat it. Checked against the cycle of control, this leg cannot work. WEN is captured at the rising edge of CLK, while the write wordline opens only at the falling edge, 10 ns later. A sink of 5 to 20 uA discharges a 25 fF write bitline to VSS in 2 to 7 ns, so the wordline opens onto a bitline at VSS and the weak write becomes a normal write that flips good cells too.

## Cause

A sink has no level of its own. Whatever the leg is, the bitline settles to the leg's own level before the wordline opens, because nothing but the leg is on that bitline in test mode.

## Fix

The leg is a resistive divider from VDD to VSS through the level-setting nfet. The bitline then settles at about 0.37 VDD before the wordline opens, and a good cell lifts it by its pull-up current times the divider's source resistance.

This was found by analysis of the cycle against the sink sizing. The sink leg was not simulated in a full weak-write run.
