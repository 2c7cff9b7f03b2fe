# Controller's routing stalled on met3 pins beside a VSS strap

## What was seen

The first flow run of the controller after its step decode was rewritten, `signoff sim signoff/keirow.toml flow --corner tt`, stopped improving in the detailed router at 8 violations from the third iteration on. All 8 were met3 spacing between the VSS net and pins on the die's right edge (dout[3], dout[7], dout[12], dout[13], pass, ra[0], fail_addr[1] and fail_addr[3]), at x = 70.00 um. The run was stopped in its eleventh of 64 iterations, after 7 minutes in the router alone.

## Cause

The stock sky130hd grid puts 1.6 um met4 straps at a 27.14 um pitch from 13.57 um inside the core. At this RTL's core width of 68.5 um one strap fell on the core's right edge and reached 70.03 um, 0.11 um past it, with met3 pads under its vias to the met1 rails. The flow's default margin of 1 um left the die edge at 71.07 um, and the right-edge pins on met3 reach about 1.1 um in, so the pads and the pins could not be spaced. The earlier RTL had a narrower core and no strap at its edge, so the clash depends on the die width and can come back with any change of the cell count.

## Fix

flow/config.mk sets CORE_MARGIN to 3 um, which keeps every edge pin clear of the outermost strap whatever the core width. The grid, the pin layers and the utilisation are unchanged.

## Run

flow/run.sh then routed the same RTL with no violation after three iterations.
