# Slow tap string after TE rises

## What was seen

In the first weakwrite run at fs, with a string of about 7 uA made of 0.35 um res_high_po and 1 um transmission gates in the WWC mux, WLEV was still 36 mV below its final value 40 ns after TE rose. That is two code steps, so a weak write within that time would have used a level two codes away from the chosen one.

## Cause

The 16 level-setting gates of 1 um2 each load WLEV with about 150 fF, fed through the three mux gates in series and the tap's source resistance, which was dominated by the diode's 1/gm at low current.

## Fix

The string current is about 28 uA at 1.8 V with 1.41 um wide resistors, and the diode is 1/1 um. At fs WLEV then settled to 3 mV in 20 ns, but the mux still failed at ss (see the note on the tap mux at ss).
