# Level-setting nfet in saturation

## What was seen

With the level-setting nfet of the weak leg at 0.7/1.43 um (1 um2) and 14 um of res_high_po below the leg node, the bitline level swept over the eight codes was 0.47 to 0.61 VDD at ss, and at 0.6/1.67 um the three lowest codes at ss gave the same level within 2 mV. The leg had turned into a current sink, whose level depends on the pull-up resistor's current rather than on the divider ratio, so it no longer tracked VDD across corners.

## Cause

At the diode's overdrive of about 0.4 V and a leg current near 20 uA, a device of W/L 0.5 drops more than its overdrive and saturates.

## Fix

The device is 0.85/1.18 um (still 1 um2), the lower resistor 17 um, and the string diode is 1/1 um at about 28 uA, so the device stays in triode. The level then stays between 0.32 and 0.45 VDD at every corner and code. The DC sweep of the leg level over all codes at the five corners showed both cases.
