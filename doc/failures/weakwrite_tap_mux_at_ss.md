# Tap mux almost off at ss

## What was seen

With the WWC mux built as a tree of three transmission gates, the WWC search at ss found no working code: the open-pull-up cell held at all eight codes. WLEV crawled from 0.69 V to 0.99 V over the 130 ns after TE rose, although the taps themselves settled in 20 ns, so the bitline sat near 1.25 V instead of the intended 0.5 to 0.6 V when the wordline opened.

## Cause

The taps sit at the diode's level, about 1.0 to 1.1 V at ss and -20 C. With VDD at 1.5 V the nfet of each gate has about 0.45 V of gate drive and the pfet about 1 V against a threshold near 0.9 V with its well at VDD. A DC sweep of one 2 um gate at ss gave 810 kohm at 0.8 V, 285 kohm at 0.9 V and 45 kohm at 1.0 V.

## Fix

The code no longer passes through switches at the tap level. The string's diode sits on three binary res_high_po segments of about 1, 2 and 4 kohm, and nfet switches near VSS short the segments whose WWC bit is low, so WLEV is taken straight from the diode. WLEV now settles to a quarter step within 11.2 ns at every corner (sf, code 7, the slowest), and the steps are 8.6 to 24.6 mV.
