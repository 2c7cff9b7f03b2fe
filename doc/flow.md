# Controller flow

The March C- and weak-write controller, `keirow_bist`, goes from rtl/keirow_bist.sv to a routed GDS through the stock OpenROAD flow scripts for sky130hd. `make flow` runs flow/run.sh, which calls the flow's own Makefile with flow/config.mk and writes every output under build/flow. The script empties build/flow first, since the stock flow does not rebuild when only its configuration changes. The whole run uses one core and gives the same netlist, database and GDS on every run.

## Settings

| setting | value |
|---|---|
| clock | 20 ns (50 MHz) on clk |
| corners repaired | slow, sky130_fd_sc_hd ss at -40 C and 1.40 V, and fast, ff at -40 C and 1.95 V |
| hold margin of the repair | 0.1 ns |
| core utilisation | 40%, placement density 0.6 |
| core margin | 3 um, to keep edge pins clear of the power straps (doc/failures/flow_pin_clash_with_edge_strap.md) |
| synthesis | area mapping, with ABC's period set to 20,000 ps |
| clock tree | built without timing repair, then the SDC is read again and timing is repaired (flow/post_cts.tcl) |
| metal fill | none |

The kit's cells are slower cold than hot at 1.40 V, so the cold ss library is the slow bound. The kit has no library at the macro's lowest supply of 1.5 V, and 1.40 V lies below it.

The stock flow reads the SDC's -period as the ABC target in ps, which would make 20 ns a 20 ps target. The configuration therefore gives ABC the period itself.

## Port budgets

flow/keirow_bist.sdc sets the budgets against the mean clock arrival at the controller's registers. Before the clock tree is built they count from the clock port, and flow/post_cts.tcl reads the SDC again once the tree exists so that the repair sees the real reference.

| ports | from or to | delay min (ns) | delay max (ns) |
|---|---|---|---|
| re, ra, we, wa, din, te | macro inputs | -0.3 | 1.5 |
| dout | macro output | 0.9 | 2.2 |
| rst_n, start | tester | 0.5 | 5.0 |
| done, pass, fail_addr | tester | 0.0 | 5.0 |

Inputs are driven by sky130_fd_sc_hd__buf_2 (clk by clkbuf_4), and every output carries 20 fF.

The tester releases rst_n on the clock, so the reset keeps its recovery and removal checks. At the slow corner the kit's dfrtp_1 asks for about 4.0 ns of removal, so the flow puts a delay cell of about 4.3 ns on rst_n.

## Timing and DRC bench

The `flow` bench (benches/flow.py) runs flow/run.sh and then reads 6_final.odb in one OpenROAD session per corner, with only that corner's Liberty file. Parasitics are the flow's OpenRCX extraction, 6_final.spef, made with the platform's single rule set, so the slow and fast corners share nominal RC. Each session sets `set_timing_derate -early 0.95 -late 1.05`, reads the SDC with the built tree, and fails unless check_setup is clean. The worst slack covers register paths, port paths and the reset's recovery and removal checks.

The violation count is the sum of two counts:

- the detailed router's count from the last iteration in its log, which must equal the number of entries in its report
- the markers of the kit's KLayout deck (sky130A_mr.drc, front end, back end and grid rules, one thread) on 6_final.gds, with the pin shapes of li1 and met1 to met5 added to their drawing layers

## Results

From `signoff sim signoff/keirow.toml flow --corner tt --out build/flowbench`, on the routed layout with extracted parasitics.

| corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|
| slow | 9.381 | 0.275 |
| fast | 13.943 | 0.101 |

| figure | value |
|---|---|
| standard-cell area, taps and fill excluded | 2317 um2 |
| core area | 4474 um2 |
| router violations | 0 |
| kit DRC markers | 0 |

The worst setup-type slack is the recovery of the registers from rst_n at the slow corner, behind its delay cell. The worst register-to-register path, from the step register to the address counter, has 10.560 ns. The worst hold slack is on we at the fast corner, whose -0.3 ns budget the flow meets to its 0.1 ns margin. All 51 port buffers ended as clkdlybuf4s18_1 delay cells.

The flow alone took 2 min 23 s on one core (flow/run.sh). The whole bench, with both timing sessions and the kit's DRC, took 155 s of wall time and 157 s of CPU time. The run was made at commit 2b475f2 with the controller RTL of 766a2af.
